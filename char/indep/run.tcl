#!/usr/bin/env tclsh
# Runs the independent bench of one cell at one corner (Gaddra
# specification §7.7, §9.4).  Shares no code with the characterizer and
# reads none of its files: the corner (model section, temperature, VDD)
# comes from char/indep/corners.txt, the table points from
# char/indep/points.tcl.  What it shares is the extracted netlist
# build/CELL/CELL.pex.spice and the kit's model library (char/README.md).
#   tclsh char/indep/run.tcl CELL CORNER OUTDIR
#
# A cell's bench is one hand-written deck, char/indep/CELL.sp, and nothing
# else: this script holds no cell's name or pins.  The deck is SPICE (the
# static figures: leakage per input state, the settled outputs, pin
# capacitance, or the tap's rails) with lines "*@ ..." that say what it
# measures and which timing arcs to run (the format is below).  In
# OUTDIR/CELL_CORNER/ this script writes the include files the deck asks for
# (models.inc: the kit's model library at the corner's section;
# corner.inc: .temp, the parameter "supply", the extracted netlist) and
# .spiceinit, runs ngspice on the deck, then writes and runs the timing deck
# CELL_timing.sp from the deck's "*@ arc" lines, and keeps every
# "name = number" line ngspice printed.
#
# The deck's "*@" lines (one directive a line; pin names as in the
# extracted netlist's .subckt line):
#   *@ ports PIN ...            the extracted netlist's .subckt ports, in
#                               order, as the deck's own instances place
#                               them (run.tcl fails if they differ)
#   *@ points NAME ...          the points of points.tcl at which every
#                               table of the cell is run and judged
#   *@ arc REL OUT SENSE [PIN=0|1 ...]
#                               a timing arc: input REL switching, output OUT,
#                               timing_sense SENSE (positive_unate or
#                               negative_unate), every other input held at
#                               the level given (0: VGND, 1: VDD)
#   *@ state NAME PIN=0|1 ...   a leakage state the deck measures: every
#                               input's level; its measurements are
#                               NAME_vvdd_a, NAME_vdd_a (supply currents over
#                               2-3 us), NAME_vvdd_b, NAME_vdd_b, NAME_vgnd_b,
#                               NAME_vin_b (over 3-4 us; vin: the inputs'
#                               sources together) and NAME_<out> (each
#                               output's settled voltage, pin in lower case)
#   *@ cap PIN [PIN=0|1 ...]    the deck measures PIN's capacitance, the other
#                               inputs at the levels given: cap_T_area_rise,
#                               cap_T_area_fall, cap_T_end1, cap_T_end2 (see
#                               gad_inv_x1.sp) and cap_r; T the pin, then
#                               each other input and its level, in lower
#                               case (a for "cap A", a_b0 for "cap A B=0");
#                               a pin may have several such copies
#   *@ rail PIN 0|supply        a rail driven through 1 TOhm (a tap cell):
#                               r_<pin> is its voltage, the source's value
#                               given
# These lines are copied into the result as "@ ..." lines; compare.tcl
# judges the Liberty against them.
#
# Timing (from the "*@ arc" lines).  One copy of the cell per arc, point
# and input edge.  Copy names: ARC_POINT_E, ARC the related pin, the output
# and the sense's first letter in lower case (a_y_n, a_sum_p), POINT the
# point in lower case, E r (the input rises) or f (it falls); a positive
# arc's output moves with the input, a negative arc's against it.  Each
# copy's cell has its own VVDD and VDD sources (its energy is its own), its
# output OUT loaded by the point's capacitor behind a 0 V source VL (the
# load's energy), every other output unloaded, the other inputs on the
# drivers' rails at their levels.  The input edge of each copy:
#   input transition 0.01 ns   an ideal linear ramp, 0%-100% in
#                              0.01/0.6 ns: no gad_inv_x1 driver makes a
#                              rising edge that fast (the committed tt
#                              Liberty's rise_transition at 0.01 ns and
#                              0.0005 pF is 0.01514677 ns)
#   any other                  a real driver: a 0.1 ns ramp into one
#                              gad_inv_x1, then gad_inv_x1 drivers (3 in
#                              parallel for a rising edge under 0.08 ns,
#                              else 1) loaded by a capacitor CD, chosen
#                              by runs of the timing deck so that the cell's
#                              input has the point's 20%-80% time within
#                              0.2%
# So the bench's edges are real inverter edges (or a linear ramp at
# 0.01 ns); the characterizer's are one gad_inv_x1 edge at 0.02305614 pF
# rescaled in time (char/README.md).  The drivers' 0.1 ns ramps start at
# 0.5 ns, the ideal ramps at 0.8 ns, from the operating point at 0 s (each
# copy's input at its starting rail); the run ends at 6.5 ns, with time
# steps of at most 20 ps, and every figure of a copy is taken over
# 0.3-6.3 ns.  The drivers are gad_inv_x1 from its extracted netlist
# build/gad_inv_x1/gad_inv_x1.pex.spice.
#
# Result OUTDIR/CELL_CORNER.res:
#   indep CELL CORNER volt V temp T
#   @ DIRECTIVE ...       (the deck's "*@" lines)
#   NAME VALUE            (one per measurement, in ngspice's units)
# Judged by char/indep/compare.tcl.
set indep_here [file dirname [file normalize [info script]]]
source [file join $indep_here points.tcl]

namespace eval indeprun {
    variable here $::indep_here
    variable root [file dirname [file dirname $here]]
    variable driver gad_inv_x1

    proc fail {msg} { puts "indep\t-\tfail\tcannot run: $msg"; exit 2 }

    # indep_corner file corner -> {section temp volt} of a corner in the
    # bench's corner list (char/indep/corners.txt)
    proc indep_corner {file corner} {
        if {![file exists $file]} { error "no corner list $file" }
        set h [open $file]; set t [read $h]; close $h
        set found {}
        foreach line [split $t \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {[llength $line] != 4} { error "$file: '$line' is not 'corner section temperature volt'" }
            lassign $line c sec temp volt
            if {![string is double -strict $temp] || ![string is double -strict $volt]} { error "$file: '$line': temperature or voltage not a number" }
            if {$c eq $corner} {
                if {$found ne ""} { error "$file: corner $corner given twice" }
                set found [list $sec $temp $volt]
            }
        }
        if {$found eq ""} { error "$file: no corner '$corner'" }
        return $found
    }

    # levels words -> dict PIN -> 0|1 of "PIN=0" "PIN=1" words
    proc levels {words} {
        set d [dict create]
        foreach w $words {
            if {![regexp {^([A-Za-z][A-Za-z0-9_]*)=([01])$} $w -> p v]} { error "'$w' is not PIN=0 or PIN=1" }
            if {[dict exists $d $p]} { error "$p given twice" }
            dict set d $p $v
        }
        return $d
    }

    # directives decktext -> the deck's "*@" lines, each a list, checked
    proc directives {text} {
        set points $::indep::points
        set l {}
        set n 0
        foreach line [split $text \n] {
            incr n
            if {![string match "\\*@*" $line]} continue
            set d [string trim [string range $line 2 end]]
            if {[catch {llength $d}] || ![llength $d]} { error "deck line $n: '$line' is not a directive" }
            set k [lindex $d 0]
            set a [lrange $d 1 end]
            switch -- $k {
                points {
                    if {![llength $a]} { error "deck line $n: no point" }
                    foreach p $a {
                        set i [lsearch -exact $points $p]
                        if {$i < 0 || $i % 3} { error "deck line $n: no point $p in points.tcl" }
                    }
                }
                arc {
                    if {[llength $a] < 3 || [lindex $a 2] ni {positive_unate negative_unate}} { error "deck line $n: not 'arc REL OUT positive_unate|negative_unate PIN=0|1 ...'" }
                    if {[catch {levels [lrange $a 3 end]} e]} { error "deck line $n: $e" }
                }
                state {
                    if {[llength $a] < 2 || ![regexp {^[a-z][a-z0-9]*$} [lindex $a 0]]} { error "deck line $n: not 'state NAME PIN=0|1 ...' (NAME lower case)" }
                    if {[catch {levels [lrange $a 1 end]} e]} { error "deck line $n: $e" }
                }
                cap {
                    if {[llength $a] < 1} { error "deck line $n: not 'cap PIN PIN=0|1 ...'" }
                    if {[catch {levels [lrange $a 1 end]} e]} { error "deck line $n: $e" }
                }
                rail {
                    if {[llength $a] != 2 || [lindex $a 1] ni {0 supply}} { error "deck line $n: not 'rail PIN 0|supply'" }
                }
                ports {
                    if {![llength $a]} { error "deck line $n: no port" }
                }
                default { error "deck line $n: unknown directive '$k'" }
            }
            lappend l $d
        }
        if {![llength $l]} { error "the deck has no '*@' line" }
        if {[llength [lsearch -all -index 0 $l points]] > 1} { error "the deck gives its points twice" }
        if {[llength [lsearch -all -index 0 $l ports]] != 1} { error "the deck has not one '*@ ports' line" }
        if {[llength [lsearch -all -index 0 $l arc]] && ![llength [lsearch -all -index 0 $l points]]} { error "the deck has arcs and no '*@ points' line" }
        return $l
    }

    # subckt_ports netlist cell -> the port names of CELL's .subckt line
    proc subckt_ports {net cell} {
        set h [open $net]; set t [read $h]; close $h
        # continuation lines joined
        set t [regsub -all {\n\+} $t " "]
        set hits [regexp -all -inline -nocase -line "^\\.subckt\\s+$cell\\s+(\[^\\n\]*)\$" $t]
        if {[llength $hits] != 2} { error "$net: not one .subckt $cell line" }
        return [lmap w [lindex $hits 1] { if {[string match *=* $w]} continue; set w }]
    }

    # run_spice work deck -> dict of the "name = number" lines ngspice printed
    proc run_spice {work deck} {
        set log [file rootname $deck].log
        set here_pwd [pwd]
        cd $work
        set rc [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck > $log 2>@1} err]
        cd $here_pwd
        set f [open [file join $work $log]]; set text [read $f]; close $f
        if {$rc} { fail "ngspice exited with an error on $deck: $err (see $work/$log)" }
        set m [dict create]
        foreach line [split $text \n] {
            if {[regexp -nocase {error|aborted|singular|too small|failed|warning: can't find} $line]} {
                fail "ngspice on $deck: $line (see $work/$log)"
            }
            if {[regexp {^([a-z][a-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
                if {![string is double -strict $value]} { fail "ngspice printed $name = $value on $deck" }
                if {[dict exists $m $name]} { fail "ngspice printed $name twice on $deck" }
                dict set m $name $value
            }
        }
        if {![dict size $m]} { fail "ngspice printed no measurement on $deck (see $work/$log)" }
        return $m
    }

    proc writefile {f text} { set h [open $f w]; puts -nonewline $h $text; close $h }

    # ---------------------------------------------------------------- timing deck
    variable t_edge 0.5e-9
    variable t_end 6.5e-9
    variable ramp_s 0.03e-9   ;# input transitions below this use the ideal ramp

    # copies decls -> {name arc point slew load edge} per arc, point, edge
    proc copies {decls} {
        set pts [lrange [lsearch -inline -index 0 $decls points] 1 end]
        set l {}
        foreach d [lsearch -all -inline -index 0 $decls arc] {
            set arc [lrange $d 1 end]
            foreach p $pts {
                set i [lsearch -exact $::indep::points $p]
                lassign [lrange $::indep::points [expr {$i + 1}] [expr {$i + 2}]] s c
                foreach e {r f} {
                    lappend l [list [::indep::arc_id $arc]_[string tolower $p]_$e $arc $p $s $c $e]
                }
            }
        }
        return $l
    }

    # the first guess of CD (F) for a driver of k gad_inv_x1: a straight line
    # through the committed tt Liberty's gad_inv_x1 transition tables at
    # 0.0531329 ns (rising: 13 ps + 4.7 ps/fF; falling: 5.5 ps + 1.6 ps/fF,
    # divided by k), less 6.5 fF for the driven input (gad_inv_x1's pin
    # capacitance, rounded).  Only a start: the runs below set CD.
    proc cd_guess {s e k} {
        if {$e eq "r"} { set a0 13e-12; set sl 4.7e3 } else { set a0 5.5e-12; set sl 1.6e3 }
        set g [expr {($s * 1e-9 - $a0) / $sl * $k - 6.5e-15}]
        if {$g < 2e-15} { set g 2e-15 }
        return $g
    }

    proc ndrivers {s e} { return [expr {$e eq "r" && $s < 0.08 ? 3 : 1}] }

    # instance cell ports arc n -> the copy's instance line: its ports placed
    proc instance {cell ports arc outputs n} {
        lassign $arc rel out sense
        set side [levels [lrange $arc 3 end]]
        set line "XC_$n"
        set used {}
        foreach p $ports {
            set P [string toupper $p]
            if {$P eq [string toupper $rel]} { set node a_$n
            } elseif {$P eq [string toupper $out]} { set node y_$n
            } elseif {[dict exists $side $P]} { set node [expr {[dict get $side $P] ? "vvddd" : "vgndd"}]; lappend used $P
            } elseif {$P in $outputs} { set node o_${n}_[string tolower $p]
            } elseif {$P eq "VGND"} { set node vgndd
            } elseif {$P eq "VVDD"} { set node vvdd_$n
            } elseif {$P eq "VDD"} { set node vdd_$n
            } else { error "port $p of $cell is neither the arc's pins, a level given on its arc line, an output of an arc, nor VGND, VVDD or VDD (arc: $arc)" }
            append line " $node"
        }
        foreach p [dict keys $side] { if {$p ni $used} { error "arc $arc: $p is not a port of $cell" } }
        foreach p [list $rel $out] { if {[string toupper $p] ni [lmap x $ports {string toupper $x}]} { error "arc $arc: $p is not a port of $cell" } }
        return "$line $cell\n"
    }

    proc timing_deck {cell ports decls V cds {only {}}} {
        variable t_edge; variable t_end; variable ramp_s; variable driver
        set outputs [lsort -unique [lmap d [lsearch -all -inline -index 0 $decls arc] {string toupper [lindex $d 2]}]]
        set d "* $cell timing and energy, written by char/indep/run.tcl from char/indep/$cell.sp\n"
        append d ".include models.inc\n.include corner.inc\n.include drivers.inc\n"
        append d "VVDDD vvddd 0 $V\nVDDD vddd 0 $V\nVGNDD vgndd 0 0\n"
        # r0 rises (its copies' inputs rise after two inversions), f0 falls
        append d "VRAMPR r0 0 PWL(0 0 $t_edge 0 [expr {$t_edge + 0.1e-9}] $V)\n"
        append d "VRAMPF f0 0 PWL(0 $V $t_edge $V [expr {$t_edge + 0.1e-9}] 0)\n"
        foreach cp [copies $decls] {
            lassign $cp n arc p s c e
            if {[llength $only] && $n ni $only} continue
            append d "* copy $n: [lindex $arc 0] -> [lindex $arc 1] [lindex $arc 2] [lrange $arc 3 end], point $p ($s ns, $c pF), input [expr {$e eq "r" ? "rising" : "falling"}]\n"
            if {$s * 1e-9 < $ramp_s} {
                set full [expr {$s * 1e-9 / 0.6}]
                set a [expr {$t_edge + 0.3e-9}]
                if {$e eq "r"} { set v0 0; set v1 $V } else { set v0 $V; set v1 0 }
                append d "VIN_$n a_$n 0 PWL(0 $v0 $a $v0 [expr {$a + $full}] $v1)\n"
            } else {
                append d "XD1_$n [expr {$e eq "r" ? "r0" : "f0"}] d_$n vgndd vvddd vddd $driver\n"
                for {set j 1} {$j <= [ndrivers $s $e]} {incr j} {
                    append d "XD2_${n}_$j d_$n a_$n vgndd vvddd vddd $driver\n"
                }
                append d "CD_$n a_$n 0 [dict get $cds $n]\n"
            }
            append d "VVDD_$n vvdd_$n 0 $V\nVDD_$n vdd_$n 0 $V\n"
            append d [instance $cell $ports $arc $outputs $n]
            append d "VL_$n y_$n l_$n 0\nCL_$n l_$n 0 ${c}p\n"
        }
        set lo [expr {0.2 * $V}]; set mid [expr {0.5 * $V}]; set hi [expr {0.8 * $V}]
        # KLU, ngspice's other sparse solver: on gad_ha_x1's tt timing deck
        # (168 subcircuits) 191 s against 369 s, every measurement within 3e-5
        append d ".options klu\n"
        append d ".control\noption gmin=1e-12 abstol=1e-12 reltol=1e-4 trtol=1\n"
        append d "tran 1p $t_end 0 20p\n"
        foreach cp [copies $decls] {
            lassign $cp n arc p s c e
            if {[llength $only] && $n ni $only} continue
            set pos [expr {[lindex $arc 2] eq "positive_unate"}]
            set ie [expr {$e eq "r" ? "RISE" : "FALL"}]
            set orise [expr {($e eq "r") == $pos}]
            set oe [expr {$orise ? "RISE" : "FALL"}]
            set w0 0.3e-9; set w1 6.3e-9
            if {$orise} {
                set ot "TRIG v(y_$n) VAL=$lo RISE=1 TARG v(y_$n) VAL=$hi RISE=1"
            } else {
                set ot "TRIG v(y_$n) VAL=$hi FALL=1 TARG v(y_$n) VAL=$lo FALL=1"
            }
            if {$e eq "r"} {
                set it "TRIG v(a_$n) VAL=$lo RISE=1 TARG v(a_$n) VAL=$hi RISE=1"
            } else {
                set it "TRIG v(a_$n) VAL=$hi FALL=1 TARG v(a_$n) VAL=$lo FALL=1"
            }
            append d "meas tran ${n}_in $it\n"
            append d "meas tran ${n}_delay TRIG v(a_$n) VAL=$mid $ie=1 TARG v(y_$n) VAL=$mid $oe=1\n"
            append d "meas tran ${n}_tran $ot\n"
            # energies over the edge's window: supply power v*i (ngspice's
            # i() of a source is the current into its + node, so a source
            # that delivers gives a negative integral), and the load's v*i
            append d "let ps_$n = v(vvdd_$n) * i(VVDD_$n) + v(vdd_$n) * i(VDD_$n)\n"
            append d "let pl_$n = v(y_$n) * i(VL_$n)\n"
            append d "meas tran ${n}_esup INTEG ps_$n FROM=$w0 TO=$w1\n"
            append d "meas tran ${n}_eload INTEG pl_$n FROM=$w0 TO=$w1\n"
            append d "meas tran ${n}_ystart FIND v(y_$n) AT=$w0\n"
            append d "meas tran ${n}_yend FIND v(y_$n) AT=[expr {$w1 - 0.1e-9}]\n"
            if {[dict exists $cds $n]} { append d "let ${n}_cd = [dict get $cds $n]\nprint ${n}_cd\n" }
        }
        append d "quit\n.endc\n.end\n"
        return $d
    }

    # runs the timing deck, setting each driver load CD by the secant rule
    # until every driven copy's input edge is within 0.2% of its point (a
    # copy already within it keeps its CD).  The copies are separate
    # circuits, each with its own sources, so each run after the first
    # simulates only the copies still off their point and keeps the others'
    # figures from the run that brought them within it (the deck left in the
    # work folder is the last run's)
    proc timing {work cell ports decls V} {
        variable ramp_s
        set cds [dict create]
        set prev [dict create]
        set cps [copies $decls]
        foreach cp $cps {
            lassign $cp n arc p s c e
            if {$s * 1e-9 >= $ramp_s} { dict set cds $n [cd_guess $s $e [ndrivers $s $e]] }
        }
        set all [dict create]
        set only {}
        for {set run 1} {$run <= 8} {incr run} {
            if {[catch {timing_deck $cell $ports $decls $V $cds $only} deck]} { fail $deck }
            writefile [file join $work ${cell}_timing.sp] $deck
            set m [run_spice $work ${cell}_timing.sp]
            set all [dict merge $all $m]
            set next [dict create]
            set off 0
            set pending {}
            dict for {n cd} $cds {
                if {[llength $only] && $n ni $only} { dict set next $n $cd; continue }
                lassign [lsearch -inline -index 0 $cps $n] - - - s - e
                set want [expr {$s * 1e-9}]
                if {![dict exists $m ${n}_in]} { fail "copy $n: no input edge measured (run $run)" }
                set got [dict get $m ${n}_in]
                if {abs($got - $want) <= 0.002 * $want} {
                    # within its bound: this copy's load stays as it is
                    dict set next $n $cd
                    continue
                }
                incr off
                lappend pending $n
                if {[dict exists $prev $n]} {
                    lassign [dict get $prev $n] cd0 got0
                    if {$got == $got0} { fail "copy $n: the input edge does not change with CD" }
                    set new [expr {$cd + ($want - $got) * ($cd - $cd0) / ($got - $got0)}]
                } else {
                    # first correction: the slope of cd_guess
                    set sl [expr {($e eq "r" ? 4.7e3 : 1.6e3) / [ndrivers $s $e]}]
                    set new [expr {$cd + ($want - $got) / $sl}]
                }
                if {$new <= 0} { set new [expr {$cd / 2.0}] }
                dict set next $n $new
                dict set prev $n [list $cd $got]
            }
            if {$off == 0} { dict set all timing_runs $run; return $all }
            set cds $next
            set only $pending
        }
        fail "the driver loads did not bring every input edge within 0.2% of its point in 8 runs"
    }
}

# ---------------------------------------------------------------- main
if {[info script] eq $argv0} { namespace eval indeprun {
    if {[llength $argv] != 3} { fail "usage: run.tcl CELL CORNER OUTDIR" }
    lassign $argv cell corner dir
    set deckfile [file join $here $cell.sp]
    if {![regexp {^[a-z][a-z0-9_]*$} $cell] || ![file exists $deckfile]} { fail "no independent bench for $cell (no char/indep/$cell.sp)" }
    set h [open $deckfile]; set decktext [read $h]; close $h
    if {[catch {directives $decktext} decls]} { fail "char/indep/$cell.sp: $decls" }
    set net [file join $root build $cell $cell.pex.spice]
    if {![file exists $net]} { fail "no extracted netlist $net" }
    set arcs [lsearch -all -index 0 $decls arc]
    set dnet [file join $root build $driver $driver.pex.spice]
    if {[llength $arcs] && ![file exists $dnet]} { fail "no extracted netlist $dnet (the bench's input drivers)" }
    if {[catch {lassign [indep_corner [file join $here corners.txt] $corner] sec temp volt} err]} { fail $err }
    if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $models]} { fail "no model library $models" }
    if {[auto_execok ngspice] eq ""} { fail "ngspice is not on PATH" }
    if {[catch {subckt_ports $net $cell} ports]} { fail $ports }
    set want [lrange [lsearch -inline -index 0 $decls ports] 1 end]
    if {[string toupper $ports] ne [string toupper $want]} { fail "$net: .subckt $cell ports '$ports', the deck places '$want' (its '*@ ports' line)" }
    # every pin a directive names is a port
    foreach d $decls {
        switch -- [lindex $d 0] {
            arc   { set pins [concat [lrange $d 1 2] [dict keys [levels [lrange $d 4 end]]]] }
            cap   { set pins [concat [lindex $d 1] [dict keys [levels [lrange $d 2 end]]]] }
            state { set pins [dict keys [levels [lrange $d 2 end]]] }
            rail  { set pins [lindex $d 1] }
            default { set pins {} }
        }
        foreach p $pins { if {$p ni $want} { fail "char/indep/$cell.sp: '*@ $d' names $p, not a port of $cell ($want)" } }
    }

    set work [file join $dir ${cell}_$corner]
    file mkdir $work
    writefile [file join $work corner.inc] "* written by char/indep/run.tcl: corner $corner\n.temp $temp\n.param supply = $volt\n.include $net\n"
    writefile [file join $work models.inc] "* written by char/indep/run.tcl: the kit's models at corner $corner\n.lib $models $sec\n"
    writefile [file join $work drivers.inc] "* written by char/indep/run.tcl: the input drivers' netlist\n[expr {$cell eq $driver ? "* ($driver: in corner.inc)" : ".include $dnet"}]\n"
    writefile [file join $work .spiceinit] "* written by char/indep/run.tcl: the kit's models need BSIM nf/W compatibility; one thread\nset ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

    set runs {}
    file copy -force $deckfile [file join $work $cell.sp]
    lappend runs [run_spice $work $cell.sp]
    if {[llength $arcs]} { lappend runs [timing $work $cell $ports $decls $volt] }
    set m [dict create]
    foreach r $runs {
        dict for {n v} $r {
            if {[dict exists $m $n]} { fail "two decks measured $n" }
            dict set m $n $v
        }
    }
    set out "indep $cell $corner volt $volt temp $temp\n"
    foreach d $decls { append out "@ [join $d { }]\n" }
    dict for {n v} $m { append out "$n $v\n" }
    writefile [file join $dir ${cell}_$corner.res] $out
    puts -nonewline $out
} }
