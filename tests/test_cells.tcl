# Tests of the cell layouts, figures (§3), the ELT procedure (§5.1) and
# LVS (§9.2), with the damaged copies D2, D5, D6, F3 and F5 (§13.1).
source [file join $gadtest::root tech figures.tcl]
source [file join $gadtest::root elt elt.tcl]
source [file join $gadtest::root signoff figures_check.tcl]

# ---------------------------------------------------------------- figures
gadtest::case "figures: every figure has a value, a unit and a reason" {
    set n 0
    foreach line [split [gadtest::read [file join $gadtest::root tech figures.tcl]] \n] {
        if {![string match "gad::fig *" $line]} continue
        incr n
        gadtest::expect {[llength $line] == 5} "figure line does not have name, value, unit, reason: $line"
        lassign $line - name value unit reason
        gadtest::expect {[string length $reason] > 10} "figure $name has no reason"
        gadtest::expect {$unit in {um -}} "figure $name has unit '$unit'"
        if {$unit eq "um"} { gadtest::expect {[string is double -strict $value]} "figure $name = $value" }
    }
    gadtest::expect {$n >= 20} "only $n figures found"
}

foreach cell {gad_inv_x1 gad_gr} {
    gadtest::case "figures: $cell as drawn agrees with tech/figures.tcl" [string map [list CELL $cell] {
        lassign [gadtest::run make CELL=CELL figures] rc out
        gadtest::expect {$rc == 0} $out
        gadtest::expect {[string match "figures\tCELL\tpass*" [gadtest::read build/CELL/figures.txt]]} "verdict"
    }]
}

# planted measurements: one figure just off on either side, a missing
# line, a garbled line, a pin off its track
set measured [figcheck::parse [gadtest::read build/gad_inv_x1/measured.txt]]
gadtest::case "figures: the real measurements pass" {
    gadtest::expect {[llength [figcheck::compare gad_inv_x1 $measured]] == 0} [figcheck::compare gad_inv_x1 $measured]
}
foreach {what key delta} {
    "cell height 0.005 um high" cell_height 0.005
    "cell height 0.005 um low" cell_height -0.005
    "rail width 0.005 um wide" rail_width 0.005
    "ELT gate length 0.005 um short" elt_l -0.005
    "ELT inner edge 0.01 um wide" elt_din 0.01
    "ELT outer edge 0.01 um narrow" elt_outer -0.01
    "guard-ring pitch 0.005 um long" gr_pitch 0.005
    "guard-ring width 0.005 um narrow" gr_width -0.005
    "ring-to-ELT spacing 0.01 um below the least" gr_diff_space -0.01
    "pin A 0.05 um off its track" pin_A_x 0.05
} {
    gadtest::case "figures: fails when only the $what" [list apply {{m key delta} {
        dict set m $key [expr {[dict get $m $key] + $delta}]
        set p [figcheck::compare gad_inv_x1 $m]
        gadtest::expect {[llength $p] == 1} "expected one problem, got: $p"
    }} $measured $key $delta]
}
# the guard ring's top strip (RH.3): the insets equal gr_top_inset; the
# gaps lie from gr_pitch to gr_top_pitch; each limit and one grid step past it
foreach {what key value word} [list \
    "top-strip left inset 0.005 um in"       gr_top_inset       [expr {[gad::F gr_top_inset] + 0.005}] gr_top_inset \
    "top-strip left inset 0.005 um out"      gr_top_inset       [expr {[gad::F gr_top_inset] - 0.005}] gr_top_inset \
    "top-strip right inset 0.005 um in"      gr_top_inset_right [expr {[gad::F gr_top_inset] + 0.005}] gr_top_inset \
    "top-strip right inset 0.005 um out"     gr_top_inset_right [expr {[gad::F gr_top_inset] - 0.005}] gr_top_inset \
    "greatest top-strip gap at gr_top_pitch"  gr_top_gap_max [gad::F gr_top_pitch] {} \
    "greatest top-strip gap 0.005 um over gr_top_pitch" gr_top_gap_max [expr {[gad::F gr_top_pitch] + 0.005}] gr_top_pitch \
    "least top-strip gap at gr_pitch"         gr_top_gap_min [gad::F gr_pitch] {} \
    "least top-strip gap 0.005 um under gr_pitch" gr_top_gap_min [expr {[gad::F gr_pitch] - 0.005}] gr_pitch \
] {
    gadtest::case "figures: [expr {$word eq {} ? "passes" : "fails"}] when only the $what" [list apply {{m key value word} {
        dict set m $key $value
        set p [figcheck::compare gad_inv_x1 $m]
        if {$word eq {}} {
            gadtest::expect {[llength $p] == 0} "expected a pass, got: $p"
        } else {
            gadtest::expect {[llength $p] == 1 && [string match "* $word *" [lindex $p 0]]} "expected one problem naming $word, got: $p"
        }
    }} $measured $key $value $word]
}
gadtest::case "figures: gad_inv_x1's top-strip gaps are 0.345 um least and 0.35 um greatest" {
    gadtest::expect {[dict get $measured gr_top_gap_min] == 0.345 && [dict get $measured gr_top_gap_max] == 0.35} \
        "least [dict get $measured gr_top_gap_min], greatest [dict get $measured gr_top_gap_max]"
}
gadtest::case "figures: measure.py's least and greatest top-strip gap, unequal gaps in both orders" {
    foreach xs {{0.0 0.35 0.695} {0.0 0.345 0.695}} {
        lassign [gadtest::run $::env(PYTHON_EXE) -c \
            "import sys; sys.path.insert(0, 'signoff'); import measure; print(*measure.top_gaps(\[[join $xs ,]\]))"] rc out
        gadtest::expect {$rc == 0 && [string trim $out] eq "0.345 0.35"} "centres $xs: $out"
    }
    lassign [gadtest::run $::env(PYTHON_EXE) -c "import sys; sys.path.insert(0, 'signoff'); import measure; print(*measure.top_gaps(\[0.28\]))"] rc out
    gadtest::expect {$rc == 0 && [string trim $out] eq "None None"} "one centre: $out"
}

gadtest::case "draw: a 5-site top strip gets six contacts 0.345-0.35 um apart; 2, 3, 4 and 6 sites are refused" {
    source [file join $gadtest::root cells draw.tcl]
    set xs [draw::top_strip_x 2.30]
    gadtest::expect {$xs eq {0.280 0.630 0.975 1.325 1.670 2.020}} "5 sites: $xs"
    foreach n {2 3 4 6} {
        set bad [catch {draw::top_strip_x [expr {$n * [gad::F site_width]}]} err]
        gadtest::expect {$bad && [string match "*apart, outside gr_pitch*" $err]} "$n sites: $err"
    }
}
gadtest::case "draw: a top strip that needs gr_top_pitch passes; with the figure one grid step less it is refused" {
    source [file join $gadtest::root cells draw.tcl]
    set keep [gad::F gr_top_pitch]
    dict set gad::figs gr_top_pitch value [expr {$keep - 0.005}]
    set bad [catch {draw::top_strip_x 2.30} err]
    dict set gad::figs gr_top_pitch value $keep
    gadtest::expect {$bad && [string match "*0.350 um apart*" $err]} "figure 0.005 um less: $err"
    gadtest::expect {![catch {draw::top_strip_x 2.30}]} "at the figure"
}

gadtest::case "figures: a missing measurement fails" {
    set p [figcheck::compare gad_inv_x1 [dict remove $measured elt_src]]
    gadtest::expect {[llength $p] == 1 && [string match "*elt_src*" $p]} $p
}
gadtest::case "figures: an unparsed measurement line fails" {
    gadtest::expect {[catch {figcheck::parse "cell_height 4.76\nthis is not a figure line"}]} "garbled line accepted"
    gadtest::expect {[catch {figcheck::parse ""}]} "empty input accepted"
    gadtest::expect {[catch {figcheck::parse "elt_l missing"}]} "missing figure accepted"
}
gadtest::case "figures: a missing measurement file fails the check" {
    lassign [gadtest::run tclsh signoff/figures_check.tcl gad_inv_x1 build/no_such_file.txt] rc out
    gadtest::expect {$rc != 0 && [string match "*fail*" $out]} $out
}

# ---------------------------------------------------------------- ELT procedure
gadtest::case "ELT: W of the inverter's ELT (din 0.30, L 0.15, arm 0.15) is 1.725 um" {
    gadtest::expect {abs([elt::square_w 0.30 0.15 0.15] - 1.725) < 1e-9} [elt::square_w 0.30 0.15 0.15]
}
gadtest::case "ELT: the inverse of gad_inv_x1's W gives the elt_din_x1 figure" {
    set cdl [gadtest::read cells/gad_inv_x1/gad_inv_x1.cdl]
    gadtest::expect {[regexp {sky130_fd_pr__nfet_01v8 w=([0-9.]+) l=([0-9.]+)} $cdl -> w l]} "no nfet in the CDL"
    set din [elt::square_din $w $l [gad::F elt_arm] [gad::F elt_din_min]]
    gadtest::expect {abs($din - [gad::F elt_din_x1]) < 1e-9} "inverse gives $din, figure [gad::F elt_din_x1]"
    gadtest::expect {abs([gad::F elt_ring_x1] - [gad::F elt_din_x1] - 2 * [gad::F elt_l]) < 1e-9} "ring figure"
}
gadtest::case "ELT: the inverse gives back din for several W and L" {
    foreach din {0.28 0.30 0.45 0.80 1.20} {
        foreach L {0.15 0.18 0.30 0.50} {
            set W [elt::square_w $din $L 0.15]
            set back [elt::square_din $W $L 0.15]
            gadtest::expect {abs($back - $din) < 1e-6} "din $din L $L -> W $W -> $back"
        }
    }
}
gadtest::case "ELT: W grows with din and falls with the arm width" {
    gadtest::expect {[elt::square_w 0.31 0.15 0.15] > [elt::square_w 0.30 0.15 0.15]} "din"
    gadtest::expect {[elt::square_w 0.30 0.15 0.20] < [elt::square_w 0.30 0.15 0.15]} "arm"
}
gadtest::case "ELT: bad input fails loudly" {
    foreach args {{-1 0.15 0.15} {0.3 0 0.15} {abc 0.15 0.15} {0.3 0.15 {}}} {
        gadtest::expect {[catch {elt::square_w {*}$args}]} "accepted $args"
    }
    gadtest::expect {[catch {elt::square_din 1.5 0.15 0.15 0.28} e] && [string match "*below the least opening*" $e]} \
        "a W below the least opening was accepted"
}
gadtest::case "ELT: the procedure's W equals Magic's extracted W of the inverter's nfet" {
    lassign [gadtest::run make CELL=gad_inv_x1 lvs] rc out
    gadtest::expect {$rc == 0} $out
    set net [gadtest::read build/gad_inv_x1/gad_inv_x1.lvs.spice]
    gadtest::expect {[regexp {sky130_fd_pr__nfet_01v8 [^\n]*w=([0-9.]+) l=([0-9.]+)} $net -> w l]} "no nfet in the netlist"
    set din [dict get $measured elt_din]
    set want [elt::square_w $din $l [dict get $measured elt_arm]]
    gadtest::expect {abs($w - $want) / $want < 0.005} "Magic W $w, procedure W $want for din $din"
}

# ---------------------------------------------------------------- LVS
foreach cell {gad_inv_x1 gad_gr} {
    gadtest::case "LVS: $cell matches its hand-written CDL" [string map [list CELL $cell] {
        lassign [gadtest::run make CELL=CELL lvs] rc out
        gadtest::expect {$rc == 0} $out
        gadtest::expect {[string match "lvs\tCELL\tpass*" [gadtest::read build/CELL/lvs.txt]]} "verdict"
    }]
}

# damaged copies: each is a patch applied to a copy; the copy runs LVS
proc lvs_on_copy {name patch} {
    set dir [gadtest::copy $name $patch]
    lassign [gadtest::run -dir $dir make CELL=gad_inv_x1 lvs] rc out
    return [list $rc $out]
}
foreach {name patch what} {
    d2  d2_drain_contact_removed.patch   "D2: the only contact of the ELT drain removed"
    d5w d5_nfet_w_past_tolerance.patch   "D5: nfet W 1.2% off, past the 1% tolerance"
    d5l d5_nfet_l_past_tolerance.patch   "D5: nfet L 1.3% off, past the 1% tolerance"
    d6  d6_ports_swapped.patch           "D6: A and Y swapped in the .SUBCKT line"
    f3  f3_elt_ring_opened.patch         "F3: one ELT poly ring opened"
    f5  f5_elt_w_halved.patch            "F5: the aspect-ratio procedure halves W"
} {
    gadtest::case "LVS catches $what" [list apply {{name patch} {
        lassign [lvs_on_copy $name $patch] rc out
        gadtest::expect {$rc != 0} "LVS passed on the damaged copy:\n$out"
        gadtest::expect {[regexp {lvs\tgad_inv_x1\tfail} $out]} "LVS did not give a fail verdict:\n$out"
    }} $name $patch]
}
gadtest::case "LVS passes the D5 control: nfet W 0.46% off, inside the tolerance" {
    lassign [lvs_on_copy d5in d5_nfet_w_inside_tolerance.patch] rc out
    gadtest::expect {$rc == 0} $out
}

# the LVS gate itself: a report it cannot read, a missing input, no netgen
gadtest::case "LVS gate: a truncated, empty or property-error report fails" {
    set good [gadtest::read build/gad_inv_x1/lvs/lvs_report.txt]
    set dir build/tests/lvs_gate
    file mkdir $dir
    set idx [string first "Final result" $good]
    foreach {tag text} [list \
        truncated [string range $good 0 [expr {$idx - 1}]] \
        empty "" \
        property [string map {"Netlists match uniquely.\n\nSubcircuit pins" "Netlists match uniquely with property errors.\n\nSubcircuit pins"} $good] \
        nomatch [string map {"Final result: Circuits match uniquely." "Final result: Netlists do not match."} $good]] {
        gadtest::write $dir/$tag.txt $text
        lassign [gadtest::run tclsh signoff/lvs.tcl -report gad_inv_x1 $dir/$tag.txt] rc out
        gadtest::expect {$rc != 0} "$tag report passed: $out"
    }
    gadtest::write $dir/good.txt $good
    lassign [gadtest::run tclsh signoff/lvs.tcl -report gad_inv_x1 $dir/good.txt] rc out
    gadtest::expect {$rc == 0} "the real report failed: $out"
}
gadtest::case "LVS gate: a missing layout netlist fails" {
    lassign [gadtest::run tclsh signoff/lvs.tcl gad_inv_x1 build/no_such.spice cells/gad_inv_x1/gad_inv_x1.cdl build/tests/lvs_missing] rc out
    gadtest::expect {$rc != 0 && [string match "*cannot run*" $out]} $out
}
gadtest::case "LVS gate: netgen missing from PATH fails" {
    lassign [gadtest::run env PATH=/nonexistent [info nameofexecutable] signoff/lvs.tcl gad_inv_x1 build/gad_inv_x1/gad_inv_x1.lvs.spice cells/gad_inv_x1/gad_inv_x1.cdl build/tests/lvs_nonetgen] rc out
    gadtest::expect {$rc != 0 && [string match "*netgen*" $out]} $out
}
gadtest::case "LVS gate: an extraction warning fails, a missing warning file cannot pass" {
    set dir build/tests/lvs_feedback
    file mkdir $dir
    set lay $dir/gad_inv_x1.lvs.spice
    file copy -force build/gad_inv_x1/gad_inv_x1.lvs.spice $lay
    set args [list tclsh signoff/lvs.tcl gad_inv_x1 $lay cells/gad_inv_x1/gad_inv_x1.cdl $dir/work]
    gadtest::write $lay.feedback "feedback\t0\n"
    lassign [gadtest::run {*}$args] rc out
    gadtest::expect {$rc == 0} "no warning: $out"
    gadtest::write $lay.feedback "warning\tLabel \"Y\" attached to more than one unconnected node\nfeedback\t1\n"
    lassign [gadtest::run {*}$args] rc out
    gadtest::expect {$rc == 1 && [string match "*extraction warning*" $out]} "one warning: $out"
    gadtest::write $lay.feedback "feedback\tmany\n"
    lassign [gadtest::run {*}$args] rc out
    gadtest::expect {$rc == 2} "garbled warning file: $out"
    file delete $lay.feedback
    lassign [gadtest::run {*}$args] rc out
    gadtest::expect {$rc == 2} "no warning file: $out"
}
