#!/usr/bin/env tclsh
# Runs the independent bench of one cell at one corner (Gaddra
# specification §7.7, §9.4).  Shares no code with the characterizer and
# reads none of its files: the corner (model section, temperature, VDD)
# comes from char/indep/corners.txt, the table points from
# char/indep/points.tcl.  What it shares is the extracted netlist
# build/CELL/CELL.pex.spice and the kit's model library (char/README.md).
#   tclsh char/indep/run.tcl CELL CORNER OUTDIR
# In OUTDIR/CELL_CORNER/ it writes the include files the decks ask for
# (models.inc: the kit's model library at the corner's section;
# corner.inc: .temp, the parameter "supply", the extracted netlist) and
# .spiceinit, runs ngspice on each deck and keeps every "name = number"
# line ngspice printed.  Decks:
#   gad_gr.sp              hand-written: the rails are not joined
#   gad_inv_x1_cap.sp      hand-written: input capacitance through a known
#                          series resistor (see the deck)
#   gad_inv_x1_leak.sp     hand-written: leakage from a power-up transient
#   gad_inv_x1 timing      written here, one copy of the cell per table
#                          point and input edge, each with its own driver
#                          (below); the driver loads are set by runs of
#                          the deck itself
# Result OUTDIR/CELL_CORNER.res:
#   indep CELL CORNER volt V temp T
#   NAME VALUE            (one per measurement, in ngspice's units)
# Judged by char/indep/compare.tcl.
set indep_here [file dirname [file normalize [info script]]]
source [file join $indep_here points.tcl]

namespace eval indeprun {
    variable here $::indep_here
    variable root [file dirname [file dirname $here]]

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
    # One copy of gad_inv_x1 per (point, input edge).  Copy names: the point
    # in lower case, then _r (the cell's input rises, its output falls: the
    # cell_fall, fall_transition and fall_power figures) or _f (input falls,
    # output rises: cell_rise, rise_transition, rise_power).
    # The input edge of each copy:
    #   input transition 0.01 ns   an ideal linear ramp, 0%-100% in
    #                              0.01/0.6 ns: no gad_inv_x1 driver makes a
    #                              rising edge that fast (the committed tt
    #                              Liberty's rise_transition at 0.01 ns and
    #                              0.0005 pF is 0.01514677 ns)
    #   any other                  a real driver: a 0.1 ns ramp into one
    #                              gad_inv_x1, then gad_inv_x1 drivers (3 in
    #                              parallel for a rising edge under 0.08 ns,
    #                              else 1) loaded by a capacitor CD, chosen
    #                              by runs of the deck so that the cell's
    #                              input has the point's 20%-80% time
    #                              within 0.2%
    # The drivers' 0.1 ns ramps start at 0.5 ns, the ideal ramps at 0.8 ns,
    # from the operating point at 0 s (each copy's input at its starting
    # rail); the run ends at 6.5 ns, with time steps of at most 20 ps, and
    # every figure of a copy is taken over 0.3-6.3 ns.  Each copy has its
    # own VVDD and VDD sources (its energy is its own) and its load
    # capacitor behind a 0 V source VL (the load's energy).
    variable t_edge 0.5e-9
    variable t_end 6.5e-9
    variable ramp_s 0.03e-9   ;# input transitions below this use the ideal ramp

    proc copies {} {
        set l {}
        foreach {p s c} $::indep::points {
            foreach e {r f} { lappend l [list [string tolower $p]_$e $p $s $c $e] }
        }
        return $l
    }

    # the first guess of CD (F) for a driver of k gad_inv_x1: a straight line
    # through the committed tt Liberty's transition tables at 0.0531329 ns
    # (rising: 13 ps + 4.7 ps/fF; falling: 5.5 ps + 1.6 ps/fF, divided by k),
    # less 6.5 fF for the cell's own input (the Liberty's pin capacitance,
    # rounded).  Only a start: the runs below set CD.
    proc cd_guess {s e k} {
        if {$e eq "r"} { set a0 13e-12; set sl 4.7e3 } else { set a0 5.5e-12; set sl 1.6e3 }
        set g [expr {($s * 1e-9 - $a0) / $sl * $k - 6.5e-15}]
        if {$g < 2e-15} { set g 2e-15 }
        return $g
    }

    proc ndrivers {s e} { return [expr {$e eq "r" && $s < 0.08 ? 3 : 1}] }

    proc timing_deck {V cds} {
        variable t_edge; variable t_end; variable ramp_s
        set d "* gad_inv_x1 timing and energy, written by char/indep/run.tcl\n"
        append d ".include models.inc\n.include corner.inc\n"
        append d "VVDDD vvddd 0 $V\nVDDD vddd 0 $V\nVGNDD vgndd 0 0\n"
        # r0 rises (its copies' inputs rise after two inversions), f0 falls
        append d "VRAMPR r0 0 PWL(0 0 $t_edge 0 [expr {$t_edge + 0.1e-9}] $V)\n"
        append d "VRAMPF f0 0 PWL(0 $V $t_edge $V [expr {$t_edge + 0.1e-9}] 0)\n"
        foreach cp [copies] {
            lassign $cp n p s c e
            append d "* copy $n: point $p ($s ns, $c pF), input [expr {$e eq "r" ? "rising" : "falling"}]\n"
            if {$s * 1e-9 < $ramp_s} {
                set full [expr {$s * 1e-9 / 0.6}]
                set a [expr {$t_edge + 0.3e-9}]
                if {$e eq "r"} { set v0 0; set v1 $V } else { set v0 $V; set v1 0 }
                append d "VIN_$n a_$n 0 PWL(0 $v0 $a $v0 [expr {$a + $full}] $v1)\n"
            } else {
                append d "XD1_$n [expr {$e eq "r" ? "r0" : "f0"}] d_$n vgndd vvddd vddd gad_inv_x1\n"
                for {set j 1} {$j <= [ndrivers $s $e]} {incr j} {
                    append d "XD2_${n}_$j d_$n a_$n vgndd vvddd vddd gad_inv_x1\n"
                }
                append d "CD_$n a_$n 0 [dict get $cds $n]\n"
            }
            append d "VVDD_$n vvdd_$n 0 $V\nVDD_$n vdd_$n 0 $V\n"
            append d "XC_$n a_$n y_$n vgndd vvdd_$n vdd_$n gad_inv_x1\n"
            append d "VL_$n y_$n l_$n 0\nCL_$n l_$n 0 ${c}p\n"
        }
        set lo [expr {0.2 * $V}]; set mid [expr {0.5 * $V}]; set hi [expr {0.8 * $V}]
        append d ".control\noption gmin=1e-12 abstol=1e-12 reltol=1e-4 trtol=1\n"
        append d "tran 1p $t_end 0 20p\n"
        foreach cp [copies] {
            lassign $cp n p s c e
            if {$e eq "r"} {
                set ie RISE; set oe FALL; set w0 0.3e-9; set w1 6.3e-9
                set ot "TRIG v(y_$n) VAL=$hi FALL=1 TARG v(y_$n) VAL=$lo FALL=1"
                set it "TRIG v(a_$n) VAL=$lo RISE=1 TARG v(a_$n) VAL=$hi RISE=1"
            } else {
                set ie FALL; set oe RISE; set w0 0.3e-9; set w1 6.3e-9
                set ot "TRIG v(y_$n) VAL=$lo RISE=1 TARG v(y_$n) VAL=$hi RISE=1"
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
    # until every driven copy's input edge is within 0.2% of its point
    proc timing {work V} {
        variable ramp_s
        set cds [dict create]
        set prev [dict create]
        foreach cp [copies] {
            lassign $cp n p s c e
            if {$s * 1e-9 >= $ramp_s} { dict set cds $n [cd_guess $s $e [ndrivers $s $e]] }
        }
        for {set run 1} {$run <= 8} {incr run} {
            writefile [file join $work gad_inv_x1_timing.sp] [timing_deck $V $cds]
            set m [run_spice $work gad_inv_x1_timing.sp]
            set next [dict create]
            set off 0
            dict for {n cd} $cds {
                set s [lindex [lsearch -inline -index 0 [copies] $n] 2]
                set want [expr {$s * 1e-9}]
                if {![dict exists $m ${n}_in]} { fail "copy $n: no input edge measured (run $run)" }
                set got [dict get $m ${n}_in]
                if {abs($got - $want) > 0.002 * $want} { incr off }
                if {[dict exists $prev $n]} {
                    lassign [dict get $prev $n] cd0 got0
                    if {$got == $got0} { fail "copy $n: the input edge does not change with CD" }
                    set new [expr {$cd + ($want - $got) * ($cd - $cd0) / ($got - $got0)}]
                } else {
                    # first correction: the slope of cd_guess
                    set e [lindex [lsearch -inline -index 0 [copies] $n] 4]
                    set sl [expr {($e eq "r" ? 4.7e3 : 1.6e3) / [ndrivers $s $e]}]
                    set new [expr {$cd + ($want - $got) / $sl}]
                }
                if {$new <= 0} { set new [expr {$cd / 2.0}] }
                dict set next $n $new
                dict set prev $n [list $cd $got]
            }
            if {$off == 0} { dict set m timing_runs $run; return $m }
            set cds $next
        }
        fail "the driver loads did not bring every input edge within 0.2% of its point in 8 runs"
    }

}

# ---------------------------------------------------------------- main
if {[info script] eq $argv0} { namespace eval indeprun {
    if {[llength $argv] != 3} { fail "usage: run.tcl CELL CORNER OUTDIR" }
    lassign $argv cell corner dir
    set known {gad_inv_x1 gad_gr}
    if {$cell ni $known} { fail "no independent bench for $cell (benches: $known)" }
    set net [file join $root build $cell $cell.pex.spice]
    if {![file exists $net]} { fail "no extracted netlist $net" }
    if {[catch {lassign [indep_corner [file join $here corners.txt] $corner] sec temp volt} err]} { fail $err }
    if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $models]} { fail "no model library $models" }
    if {[auto_execok ngspice] eq ""} { fail "ngspice is not on PATH" }

    set work [file join $dir ${cell}_$corner]
    file mkdir $work
    writefile [file join $work corner.inc] "* written by char/indep/run.tcl: corner $corner\n.temp $temp\n.param supply = $volt\n.include $net\n"
    writefile [file join $work models.inc] "* written by char/indep/run.tcl: the kit's models at corner $corner\n.lib $models $sec\n"
    writefile [file join $work .spiceinit] "* written by char/indep/run.tcl: the kit's models need BSIM nf/W compatibility; one thread\nset ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

    set m [dict create]
    set runs {}
    set decks [lsort [glob -nocomplain -directory $here -tails "$cell.sp" "${cell}_*.sp"]]
    foreach deck $decks {
        file copy -force [file join $here $deck] [file join $work $deck]
        lappend runs [run_spice $work $deck]
    }
    if {$cell eq "gad_inv_x1"} { lappend runs [timing $work $volt] }
    foreach r $runs {
        dict for {n v} $r {
            if {[dict exists $m $n]} { fail "two decks measured $n" }
            dict set m $n $v
        }
    }
    set out "indep $cell $corner volt $volt temp $temp\n"
    dict for {n v} $m { append out "$n $v\n" }
    writefile [file join $dir ${cell}_$corner.res] $out
    puts -nonewline $out
} }
