# The comparison with the kit's cells (char/kit/, char/kit_compare.md,
# Gaddra specification §7.1).  `make kit-compare` is rerun (the kit cells'
# extraction and characterization from scratch) and its report compared
# with the committed one within kit::tol (1%) per figure; the comparison
# is tried on reports with one figure just past and just inside 1% (each
# side), with a row or a section gone, and garbled; the greatest-over-the-
# table, the §7.6 point and the interpolation in load are tried on unequal
# tables in both orders; and the report's inverter delays and leakage are
# compared with a hand-written deck (tests/cases/kit_check.sp).
source [file join $gadtest::root char kit kit.tcl]

namespace eval kittest {
    variable dir build/tests/kit
    variable committed char/kit_compare.md
    variable regen build/char/kit/kit_compare.md
    # the hand-written deck's bound: delays (a linear ramp there, a
    # gate-shaped edge in the characterizer, the same 20%-80% time: facts
    # measured on this machine put such benches several percent apart) and
    # leakage (an operating point of one copy in both)
    variable tol_delay 0.15
    variable tol_leak 0.10
}
file mkdir $kittest::dir

# kittest::check committed regenerated -> {exit-code output} of the command-line check
proc kittest::check {a b} {
    variable dir
    gadtest::write $dir/a.md $a
    gadtest::write $dir/b.md $b
    return [gadtest::run tclsh char/kit/kit.tcl check $dir/a.md $dir/b.md]
}

# kittest::with text section figure col value -> the report text with one
# cell of one row (col 1: Gaddra, 2: kit, 3: ratio) replaced
proc kittest::with {text section figure col value} {
    set out {}
    set done 0
    set h2 {}; set h3 {}
    foreach line [split $text \n] {
        if {[regexp {^## (.+)$} $line -> h2]} { set h3 {} }
        regexp {^### (.+)$} $line -> h3
        if {"$h2 / $h3" eq $section && [string match "| $figure |*" $line]} {
            set cells [lmap c [split [string range $line 1 end-1] |] {string trim $c}]
            lset cells $col $value
            set line "| [join $cells { | }] |"
            incr done
        }
        lappend out $line
    }
    if {$done != 1} { error "row '$section / $figure' found $done times" }
    return [join $out \n]
}

# ---------------------------------------------------------------- the rerun
# make runs the kit cells' ngspice runs side by side on as many cores as
# nproc gives (run under `taskset -c 0,1` nproc gives 2): from scratch
# 3 to 6 min on two cores (the load of the machine), inv_1 and ha_1 at tt and ss
gadtest::case "kit: make kit-compare reruns the kit cells' extraction and characterization; each figure within 1% of char/kit_compare.md" {
    file delete -force build/kit build/char/kit
    set t0 [clock milliseconds]
    lassign [gadtest::run make -j$gadtest::nproc kit-compare] rc out
    gadtest::expect {$rc == 0} $out
    set v [gadtest::read build/char/kit/check.txt]
    gadtest::expect {[string match "kit\t-\tpass\t*" $v]} $v
    puts "      make -j$gadtest::nproc kit-compare from scratch: [expr {([clock milliseconds] - $t0) / 1000.0}] s"
}

gadtest::case "kit: each kit cell was read by Magic from \$PDK_ROOT and extracted by signoff/extract.tcl (pex) with R and C into build/kit/" {
    set want [kit::mag_dir]
    foreach cell [dict keys $kit::cells] {
        gadtest::expect {[kit::read_from build/kit/$cell/ext_pex.log $cell] eq $want} "$cell read from"
        set log [gadtest::read build/kit/$cell/ext_pex.log]
        gadtest::expect {[string match "*Loading \"signoff/extract.tcl\" from command line.*" $log]} "$cell: the extraction script"
        set net [gadtest::read build/kit/$cell/$cell.pex.spice]
        gadtest::expect {[string match "* NGSPICE file created from $cell.ext - technology: sky130A*" $net]} "$cell netlist header"
        gadtest::expect {[regexp -line {^R\d+ } $net] && [regexp -line {^C\d+ } $net]} "R and C in $cell's netlist"
        # the ports of the subckt line are the cell's pins and the four supplies
        kit::ports $cell build/kit/$cell/$cell.pex.spice
    }
    # each characterized kit cell: the data names where it was read, and
    # its decks include its extraction
    foreach cell [lindex [gadtest::run tclsh char/kit/kit.tcl cells] 1] {
        foreach corner $kit::corners {
            set d [string trim [gadtest::read build/char/kit/$cell/$corner.data]]
            gadtest::expect {[dict get $d read_from] eq $want} "$cell $corner read_from"
            gadtest::expect {[dict get $d netlist] eq [file normalize build/kit/$cell/$cell.pex.spice]} "$cell $corner netlist"
            gadtest::expect {[dict get $d ports] eq [char::subckt_ports build/kit/$cell/$cell.pex.spice $cell]} "$cell $corner ports"
            # every run's deck includes the kit cell's extraction
            foreach part [kit::parts $cell] {
                set deck [gadtest::read build/char/kit/$cell/work_$corner/sweep_${corner}_$part.sp]
                gadtest::expect {[string match "*\n.include [file normalize build/kit/$cell/$cell.pex.spice]\n*" $deck]} "$cell $corner $part include"
            }
        }
    }
}

gadtest::case "kit: a kit cell with ports other than its pins and VPWR VPB VGND VNB fails" {
    set cell sky130_fd_sc_hd__inv_1
    set net [gadtest::read build/kit/$cell/$cell.pex.spice]
    set bad [regsub -line "^(\\.subckt $cell .*) VPB " $net {\1 VPX }]
    gadtest::expect {$bad ne $net} "no VPB in the subckt line"
    gadtest::write $kittest::dir/bad.spice $bad
    set rc [catch {kit::ports $cell $kittest::dir/bad.spice} e]
    gadtest::expect {$rc && [string match "*has ports*" $e]} $e
    # and the characterizer connects the kit's supply and body ports to the
    # bench's sources as Gaddra's: VPWR as VVDD, VPB as VDD, VGND and VNB to ground
    foreach {kp gp} {VPWR VVDD VPB VDD VGND VGND VNB VGND} {
        gadtest::expect {[char::supply $kp] eq [char::supply $gp]} "$kp: [char::supply $kp], $gp: [char::supply $gp]"
    }
}

gadtest::case "kit: the report names its run, states that total-dose behaviour was not simulated, and says what waits" {
    set t [gadtest::read $kittest::committed]
    gadtest::expect {[regexp -line {^Run: `make kit-compare-update` on the tree of commit [0-9a-f]{7,}} $t]} "Run line"
    gadtest::expect {[string first "Total-dose behaviour was not simulated; no radiation or silicon results are claimed." $t] >= 0} "dose"
    set p [kit::parse $t]
    foreach {gad kc} $kit::pairs {
        gadtest::expect {[dict exists $p "$gad beside $kc / area / area (um2)"]} "$gad area row"
        if {![dict exists $::char::cells $gad]} {
            gadtest::expect {[string first "The Gaddra column waits for [dict get $kit::planned $gad]" $t] >= 0} "$gad waits"
        }
        if {[dict exists $kit::waiting $kc]} {
            gadtest::expect {[string first "The kit's column waits for [dict get $kit::waiting $kc]" $t] >= 0} "$kc waits"
        }
    }
}

# ---------------------------------------------------------------- the 1% gate
gadtest::case "kit: the rerun's report against itself and against the committed one passes" {
    set t [gadtest::read $kittest::regen]
    lassign [kittest::check $t $t] rc out
    gadtest::expect {$rc == 0 && [string match "kit\t-\tpass\t*" $out]} $out
    gadtest::expect {[llength [kit::compare [gadtest::read $kittest::committed] $t]] == 0} "committed"
}
# figures tried one at a time: section, figure, column (1 Gaddra, 2 kit, 3 ratio)
set kittest::tried {
    {gad_inv_x1 beside sky130_fd_sc_hd__inv_1 / area} {area (um2)} 1
    {gad_inv_x1 beside sky130_fd_sc_hd__inv_1 / area} {area (um2)} 2
    {gad_inv_x1 beside sky130_fd_sc_hd__inv_1 / area} {area (um2)} 3
    {gad_inv_x1 beside sky130_fd_sc_hd__inv_1 / tt} {A->Y neg rise delay at the 7.6 point (ps)} 1
    {gad_inv_x1 beside sky130_fd_sc_hd__inv_1 / tt} {A->Y neg fall delay, greatest over the table (ps)} 1
    {gad_inv_x1 beside sky130_fd_sc_hd__inv_1 / ss} {A->Y neg fall internal energy at the 7.6 point (fJ)} 1
    {gad_inv_x1 beside sky130_fd_sc_hd__inv_1 / ss} {leakage !A (pW)} 1
    {gad_inv_x1 beside sky130_fd_sc_hd__inv_1 / tt} {pin A capacitance (fF)} 1
    {gad_inv_x1 beside sky130_fd_sc_hd__inv_1 / tt} {A->Y neg rise delay at the 7.6 point (ps)} 2
    {gad_inv_x1 beside sky130_fd_sc_hd__inv_1 / ss} {A->Y neg fall delay at the 7.6 point (ps)} 3
    {gad_inv_x1 beside sky130_fd_sc_hd__inv_1 / ss} {leakage A (pW)} 2
    {gad_ha_x1 beside sky130_fd_sc_hd__ha_1 / tt} {A->SUM neg rise delay, greatest over the table (ps)} 2
    {gad_ha_x1 beside sky130_fd_sc_hd__ha_1 / ss} {leakage !A&B (pW)} 2
    {gad_ha_x1 beside sky130_fd_sc_hd__ha_1 / tt} {pin B capacitance (fF)} 2
    {gad_fa_x1 beside sky130_fd_sc_hd__fa_1 / area} {area (um2)} 2
    {The kit's cells against issue 7's reference figures / } {sky130_fd_sc_hd__inv_1 worst delay (ps)} 2
    {The kit's cells against issue 7's reference figures / } {sky130_fd_sc_hd__ha_1 area (um2)} 2
}
foreach {sec fig col} $kittest::tried {
    gadtest::case "kit: $sec / $fig column $col just past 1% (above and below) fails alone; just inside passes" [list apply {{sec fig col} {
        set t [gadtest::read $kittest::regen]
        set y [lindex [dict get [kit::parse $t] "$sec / $fig"] [expr {$col - 1}]]
        gadtest::expect {[string is double -strict $y] && $y != 0} "'$y' is not a figure"
        foreach f {1.011 0.989} {
            set c [kittest::with $t $sec $fig $col [format %.6g [expr {$y * $f}]]]
            set p [kit::compare $c $t]
            gadtest::expect {[llength $p] == 1 && [string match "$sec / $fig (*): committed *" [lindex $p 0]]} "x$f: $p"
            lassign [kittest::check $c $t] rc out
            gadtest::expect {$rc == 1 && [string match "kit\t-\tfail\t$sec / $fig (*" $out]} "x$f: $out"
        }
        foreach f {1.009 0.991} {
            set c [kittest::with $t $sec $fig $col [format %.6g [expr {$y * $f}]]]
            gadtest::expect {[llength [kit::compare $c $t]] == 0} "x$f: [kit::compare $c $t]"
            lassign [kittest::check $c $t] rc out
            gadtest::expect {$rc == 0} "x$f: $out"
        }
    }} $sec $fig $col]
}
gadtest::case "kit: a text cell changed (a figure where 'waits' was, a note) fails" {
    set t [gadtest::read $kittest::regen]
    set c [kittest::with $t "gad_fa_x1 beside sky130_fd_sc_hd__fa_1 / area" "area (um2)" 1 12.5]
    lassign [kittest::check $c $t] rc out
    gadtest::expect {$rc == 1 && [string match "*committed '12.5', regenerated 'waits'*" $out]} $out
    set c [kittest::with $t "gad_inv_x1 beside sky130_fd_sc_hd__inv_1 / tt" "A->Y neg rise delay, greatest over the table (ps)" 4 "at 1.5 ns, 0.0005 pF"]
    lassign [kittest::check $c $t] rc out
    gadtest::expect {$rc == 1 && [string match "*(note)*" $out]} $out
    # a sensitizing state changed
    set c [kittest::with $t "gad_ha_x1 beside sky130_fd_sc_hd__ha_1 / tt" "A->SUM neg rise delay at the 7.6 point (ps)" 4 "sensitized by !B"]
    lassign [kittest::check $c $t] rc out
    gadtest::expect {$rc == 1 && [string match "*(note)*sensitized by !B*" $out]} $out
}

# ---------------------------------------------------------------- rows, sections, garbled
gadtest::case "kit: a row or a section missing from either report fails" {
    set t [gadtest::read $kittest::regen]
    # one row gone
    set lines [split $t \n]
    set i [lsearch -glob $lines "| leakage A (pW) |*"]
    gadtest::expect {$i > 0} "no leakage row"
    set g [join [lreplace $lines $i $i] \n]
    foreach {a b where} [list $g $t committed $t $g regenerated] {
        lassign [kittest::check $a $b] rc out
        gadtest::expect {$rc == 1 && [string match "*leakage A (pW): missing from the $where report*" $out]} $out
    }
    # the ss table gone (its heading and its rows)
    set i [lsearch -exact $lines "### ss"]
    set j [lsearch -start $i -exact $lines "## gad_ha_x1 beside sky130_fd_sc_hd__ha_1"]
    gadtest::expect {$i > 0 && $j > $i} "ss section"
    set g [join [lreplace $lines $i [expr {$j - 1}]] \n]
    foreach {a b where} [list $g $t committed $t $g regenerated] {
        lassign [kittest::check $a $b] rc out
        gadtest::expect {$rc == 1 && [string match "*/ ss / * missing from the $where report*" $out]} $out
    }
    # a whole pair gone
    set i [lsearch -exact $lines "## gad_fa_x1 beside sky130_fd_sc_hd__fa_1"]
    set j [lsearch -start $i -glob $lines "## The kit's cells*"]
    set g [join [lreplace $lines $i [expr {$j - 1}]] \n]
    lassign [kittest::check $g $t] rc out
    gadtest::expect {$rc == 1 && [string match "*gad_fa_x1 beside sky130_fd_sc_hd__fa_1 / area / area (um2): missing from the committed report*" $out]} $out
}
foreach {what from to reason} {
    "a figure that is not a number"  "| area (um2) | 10.95 |"  "| area (um2) | 1O.95 |"  "is not a number, 'waits' or '-'"
    "a column header renamed"        "| figure | gad_inv_x1 |" "| fig | gad_inv_x1 |"   "table header"
    "a row cut short"                " | 2.917 | "            " | "                     "cells, want 5"
    "no line naming the run"         "Run: `"                 "Ran: `"                "no 'Run:' line"
    "no total-dose statement"        "Total-dose behaviour was not simulated"  "Total-dose behaviour was simulated"  "no statement"
    "a separator line broken"        "|---|---|---|---|---|"  "|---|---|---|---|x|"   "table separator"
    "text inside a table"            "\n| area (um2) | 10.95"   "\nby the way\n| area (um2) | 10.95"  "right after a table"
} {
    gadtest::case "kit: a garbled report fails ($what), as committed or as regenerated" [list apply {{from to reason} {
        set t [gadtest::read $kittest::regen]
        # every occurrence replaced
        gadtest::expect {[string first $from $t] >= 0} "'$from' not in the report"
        set g [string map [list $from $to] $t]
        foreach {a b} [list $g $t $t $g] {
            lassign [kittest::check $a $b] rc out
            gadtest::expect {$rc == 1 && [string match "kit\t-\tfail\t*$reason*" $out]} $out
        }
    }} [subst -nocommands -novariables $from] [subst -nocommands -novariables $to] $reason]
}
gadtest::case "kit: an empty, binary or missing report fails" {
    set t [gadtest::read $kittest::regen]
    foreach g [list "" "\x00\x01\x02garbage\xff" [string range $t 0 200]] {
        foreach {a b} [list $g $t $t $g] {
            lassign [kittest::check $a $b] rc out
            gadtest::expect {$rc == 1 && [string match "kit\t-\tfail\t*" $out]} $out
        }
    }
    lassign [gadtest::run tclsh char/kit/kit.tcl check $kittest::dir/none.md $kittest::regen] rc out
    gadtest::expect {$rc == 1 && [string match "kit\t-\tfail\t*no file*" $out]} $out
}

# ---------------------------------------------------------------- greatest, point, interpolation
gadtest::case "kit: the greatest entry of a table and where it lies, on unequal tables in both orders" {
    set slews {0.1 0.2 0.3}
    set loads {1 2}
    # one table and its entries reversed: the greatest moves from the
    # corner to the opposite corner, the least the other way
    set t1 {{1 2} {3 4} {5 9}}
    set t2 {{9 5} {4 3} {2 1}}
    gadtest::expect {[kit::greatest $t1 $slews $loads] eq {9 0.3 2}} [kit::greatest $t1 $slews $loads]
    gadtest::expect {[kit::greatest $t2 $slews $loads] eq {9 0.1 1}} [kit::greatest $t2 $slews $loads]
    # negative entries (a falling edge's internal energy): the greatest is
    # the one nearest zero
    set t3 {{-5 -1} {-3 -4} {-2 -9}}
    gadtest::expect {[kit::greatest $t3 $slews $loads] eq {-1 0.1 2}} [kit::greatest $t3 $slews $loads]
    set t4 {{-9 -2} {-4 -3} {-1 -5}}
    gadtest::expect {[kit::greatest $t4 $slews $loads] eq {-1 0.3 1}} [kit::greatest $t4 $slews $loads]
    # a table of the wrong shape or with a word in it fails
    gadtest::expect {[catch {kit::greatest {{1 2} {3 4}} $slews $loads}]} "two rows"
    gadtest::expect {[catch {kit::greatest {{1 2} {3} {5 6}} $slews $loads}]} "short row"
    gadtest::expect {[catch {kit::greatest {{1 2} {3 x} {5 6}} $slews $loads}]} "word"
}
gadtest::case "kit: the worst delay against issue 7 is the greatest over groups and edges, in both orders; interpolation in load" {
    set slews {0.05 0.1224745}
    set loads {0.003395301 0.008847744}
    proc ::kittest::arc {r f} { return [dict create pin A out Y sense negative_unate cell_rise $r cell_fall $f] }
    set lo {{0 0} {0.100 0.200}}
    set hi {{0 0} {0.300 0.400}}
    foreach {arcs want} [list [list [kittest::arc $lo $hi]] "fall" [list [kittest::arc $hi $lo]] "rise"] {
        set d [dict create cell x slews $slews loads $loads arcs $arcs]
        lassign [kit::issue_delay $d] v arc
        # 0.3 + (0.4 - 0.3) * (0.005 - 0.003395301) / (0.008847744 - 0.003395301) ns
        set x [expr {1e3 * (0.3 + 0.1 * (0.005 - 0.003395301) / (0.008847744 - 0.003395301))}]
        gadtest::expect {abs($v - $x) < 1e-9 && $arc eq "A->Y neg $want"} "$v $arc, want $x $want"
    }
    gadtest::expect {[catch {kit::at_load $lo $slews $loads 0.1224745 0.2}]} "a load outside the indices"
}
gadtest::case "kit: the §7.6 point is read at (input transition, load), not transposed" {
    set idx {0.01 0.0531329 0.1224745}
    # rows: input transition; columns: load; the same index values on both
    # axes, so only the order of reading tells (1,0) from (0,1)
    set t {{11 12 13} {21 22 23} {31 32 33}}
    gadtest::expect {[kit::at $t $idx $idx 0.0531329 0.01] == 21} [kit::at $t $idx $idx 0.0531329 0.01]
    gadtest::expect {[kit::at $t $idx $idx 0.01 0.0531329] == 12} [kit::at $t $idx $idx 0.01 0.0531329]
    gadtest::expect {[catch {kit::at $t $idx $idx 0.02 0.01}]} "a point not in the indices"
}
gadtest::case "kit: the sensitizing state of an entry: from the characterizer's table of worst states where it keeps one, else the arc's one state" {
    set idx {0.01 0.0531329}
    set a [dict create worst [dict create cell_rise {{B !B} {CIN B}}]]
    gadtest::expect {[kit::state_at $a cell_rise x $idx $idx 0.01 0.0531329] eq "!B"} "(0,1)"
    gadtest::expect {[kit::state_at $a cell_rise x $idx $idx 0.0531329 0.01] eq "CIN"} "(1,0)"
    gadtest::expect {[kit::state_at $a cell_rise x $idx $idx 0.0531329 0.0531329] eq "B"} "(1,1)"
    gadtest::expect {[kit::state_at $a cell_fall x $idx $idx 0.01 0.01] eq "x"} "no table for cell_fall"
}
gadtest::case "kit: timing groups and sensitizing states from the function (inverter, half adder, full adder)" {
    gadtest::expect {[kit::arcs {A} {Y} {Y {!A}}] eq {{A Y negative_unate -}}} [kit::arcs {A} {Y} {Y {!A}}]
    set ha [kit::arcs {A B} {COUT SUM} {COUT {A&B} SUM {A^B}}]
    gadtest::expect {$ha eq {{A COUT positive_unate B} {B COUT positive_unate A} {A SUM positive_unate !B} {A SUM negative_unate B} {B SUM positive_unate !A} {B SUM negative_unate A}}} $ha
    lassign [dict get $kit::cells sky130_fd_sc_hd__fa_1] i o f
    set fa [kit::arcs $i $o $f]
    gadtest::expect {[llength $fa] == 9} $fa
    gadtest::expect {[lindex $fa 0] eq {A COUT positive_unate !B&CIN}} [lindex $fa 0]
    gadtest::expect {[kit::states {A B}] eq {!A&!B !A&B A&B A&!B}} [kit::states {A B}]
}

# ---------------------------------------------------------------- an independent deck
# kittest::indep cell corner -> dict rise fall (ps) leak0 leak1 (pW): the
# hand-written deck tests/cases/kit_check.sp on the cell's extraction
proc kittest::indep {cell corner} {
    variable dir
    set V [char::cv $corner volt]
    set net [expr {[kit::is_kit $cell] ? "build/kit/$cell/$cell.pex.spice" : "build/$cell/$cell.pex.spice"}]
    set ports [char::subckt_ports $net $cell]
    set full [expr {$kit::slew76 / 0.6}]
    foreach {tag sfx} {C {} 0 0 1 1} {
        set map [list A a$sfx Y y$sfx VGND 0 VNB 0 VVDD vdd$sfx VDD vdd$sfx VPWR vdd$sfx VPB vdd$sfx]
        set pins($tag) [join [lmap q $ports {
            if {![dict exists $map $q]} { error "$cell: port $q has no place on the check deck" }
            dict get $map $q
        }] " "]
    }
    set f [list @CELL@ $cell @CORNER@ $corner @FULL@ [char::fmt $full] @MODELS@ [char::models] \
        @SECTION@ [char::cv $corner section] @NETLIST@ [file normalize $net] @TEMP@ [char::cv $corner temp] \
        @VDD@ [char::fmt $V] @HALF@ [char::fmt [expr {$V / 2.0}]] @T1@ [char::fmt [expr {1 + $full}]] \
        @T2@ [char::fmt [expr {6 + $full}]] @LOAD@ [char::fmt $kit::load76] \
        @PINSC@ $pins(C) @PINS0@ $pins(0) @PINS1@ $pins(1)]
    set d [string map $f [gadtest::read tests/cases/kit_check.sp]]
    if {[regexp {@[A-Z0-9]+@} $d x]} { error "tests/cases/kit_check.sp: field $x not filled in" }
    set w [file normalize $dir/indep_${cell}_$corner]
    file mkdir $w
    gadtest::write $w/check.sp $d
    set m [char::meas_values [char::ngspice $w check.sp check.log]]
    char::need $m rise fall leak0 leak1
    return [dict create rise [expr {[dict get $m rise] * 1e12}] fall [expr {[dict get $m fall] * 1e12}] \
        leak0 [expr {[dict get $m leak0] * $V * 1e12}] leak1 [expr {[dict get $m leak1] * $V * 1e12}]]
}
# kittest::against report indep -> problems: the inverter pair's delays at
# the §7.6 point and leakage per state, each numeric column of the report
# against the deck's figure of that cell and corner
proc kittest::against {report indep} {
    variable tol_delay; variable tol_leak
    set p [kit::parse $report]
    set sec "gad_inv_x1 beside sky130_fd_sc_hd__inv_1"
    set bad {}
    set n 0
    foreach corner $kit::corners {
        foreach {row key tol} [list "A->Y neg rise delay at the 7.6 point (ps)" rise $tol_delay \
                                    "A->Y neg fall delay at the 7.6 point (ps)" fall $tol_delay \
                                    "leakage !A (pW)" leak0 $tol_leak "leakage A (pW)" leak1 $tol_leak] {
            foreach col {0 1} cell {gad_inv_x1 sky130_fd_sc_hd__inv_1} {
                set v [lindex [dict get $p "$sec / $corner / $row"] $col]
                if {$v eq "waits"} continue
                set x [dict get $indep $cell $corner $key]
                incr n
                if {![string is double -strict $v] || abs($v - $x) > $tol * abs($x)} {
                    lappend bad "$cell $corner $row: report $v, deck [format %.4g $x]"
                }
            }
        }
    }
    if {$n == 0} { lappend bad "no figure compared" }
    return $bad
}
gadtest::case "kit: the report's inverter delays (15%) and leakage (10%) agree with a hand-written deck, at tt and ss" {
    set ind [dict create]
    foreach cell {gad_inv_x1 sky130_fd_sc_hd__inv_1} {
        foreach corner $kit::corners { dict set ind $cell $corner [kittest::indep $cell $corner] }
    }
    gadtest::write $kittest::dir/indep.txt "$ind\n"
    foreach r [list $kittest::regen $kittest::committed] {
        set bad [kittest::against [gadtest::read $r] $ind]
        gadtest::expect {[llength $bad] == 0} "$r: $bad"
    }
}
gadtest::case "kit: against the deck, a doubled, halved or swapped figure and one just past the bound fail; just inside passes" {
    set ind [string trim [gadtest::read $kittest::dir/indep.txt]]
    set t [gadtest::read $kittest::regen]
    set sec "gad_inv_x1 beside sky130_fd_sc_hd__inv_1 / tt"
    set rise "A->Y neg rise delay at the 7.6 point (ps)"
    set fall "A->Y neg fall delay at the 7.6 point (ps)"
    set r [dict get $ind gad_inv_x1 tt rise]
    set f [dict get $ind gad_inv_x1 tt fall]
    foreach {v why} [list [expr {2 * $r}] doubled [expr {0.5 * $r}] halved $f "the fall's figure" \
                          [expr {1.151 * $r}] "15.1% above" [expr {0.849 * $r}] "15.1% below"] {
        set c [kittest::with $t $sec $rise 1 [format %.6g $v]]
        set bad [kittest::against $c $ind]
        gadtest::expect {[llength $bad] == 1 && [string match "gad_inv_x1 tt $rise: *" [lindex $bad 0]]} "$why: $bad"
    }
    foreach v [list [expr {1.149 * $r}] [expr {0.851 * $r}]] {
        set c [kittest::with $t $sec $rise 1 [format %.6g $v]]
        gadtest::expect {[llength [kittest::against $c $ind]] == 0} "$v: [kittest::against $c $ind]"
    }
    # rise and fall exchanged
    set c [kittest::with [kittest::with $t $sec $rise 1 [format %.6g $f]] $sec $fall 1 [format %.6g $r]]
    gadtest::expect {[llength [kittest::against $c $ind]] == 2} [kittest::against $c $ind]
    # leakage states exchanged, and one 10.1% off
    set l0 [dict get $ind gad_inv_x1 ss leak0]
    set l1 [dict get $ind gad_inv_x1 ss leak1]
    set s2 "gad_inv_x1 beside sky130_fd_sc_hd__inv_1 / ss"
    set c [kittest::with [kittest::with $t $s2 "leakage !A (pW)" 1 [format %.6g $l1]] $s2 "leakage A (pW)" 1 [format %.6g $l0]]
    gadtest::expect {[llength [kittest::against $c $ind]] == 2} [kittest::against $c $ind]
    set c [kittest::with $t $s2 "leakage A (pW)" 1 [format %.6g [expr {1.101 * $l1}]]]
    gadtest::expect {[llength [kittest::against $c $ind]] == 1} [kittest::against $c $ind]
    set c [kittest::with $t $s2 "leakage A (pW)" 1 [format %.6g [expr {1.099 * $l1}]]]
    gadtest::expect {[llength [kittest::against $c $ind]] == 0} [kittest::against $c $ind]
}

gadtest::case "kit: no kit file is in the repository (by name, and by content against the kit's inv_1, ha_1 and fa_1 files)" {
    set files [split [string trim [exec git -C $gadtest::root ls-files]] \n]
    gadtest::expect {[llength $files] > 50} "git ls-files gave [llength $files] files"
    set bad [kit::copied_files $gadtest::root $files]
    gadtest::expect {[llength $bad] == 0} $bad
    # the check finds the kit's own fa_1 layout, named where it lies
    set kmag [file join [kit::mag_dir] sky130_fd_sc_hd__fa_1.mag]
    set bad [kit::copied_files / [list [string range $kmag 1 end]]]
    gadtest::expect {[llength $bad] == 1 && [string match "*equal to*" [lindex $bad 0]]} $bad
}
