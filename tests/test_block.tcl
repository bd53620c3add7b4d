# Tests of the routed block (Gaddra specification §10) and its constraints
# (§8, with the corner-RC pairs of §6).  Sourced by tests/run.tcl.
#
# - The SDC and block/block.mk's corner-RC pairs are compared with
#   tests/cases/block_sdc_expected.txt, written by reading the tables of §8 and §6
#   (not derived from the project's files); damaged copies (patches) fail.
# - The timing verdict (block/sta_verdict.tcl) is fed OpenSTA reports:
#   tests/fixtures/block_sta_{tt,ss}.rpt (captured from a real run) and
#   variants of them made here, and real OpenSTA runs of small planted
#   netlists (tests/cases/block_fanout1{0,1}.v, block_slew.v) with the
#   library's Liberty files in lib/.
# - The report_power verdict (block/power_report_verdict.tcl) is fed
#   tests/fixtures/block_report_power_{tt,ss}.rpt (captured from a run of
#   the block) and variants of them made here, and real runs in copies:
#   Liberty copies whose power template has input_net_transition (must
#   stop OpenSTA with STA-0226 and fail) or input_transition_time (must
#   pass), and a SPEF with one broken name-map reference (a warning).
# - The router verdict, the Verilog-to-SPICE writer and the LVS step get
#   missing, garbled and planted inputs; tests/fixtures/block_route_violations.rpt
#   is detailed_route's own report from a run of this block restricted to
#   met1-met2 with one iteration (five shorts to the met2 VDD lines).
# - Flow runs go through the product's make targets in copies made by
#   gadtest::copy (build/copies/block_*), each with its own build/; make's
#   exit code is checked in each (0: every check asked for decided).
# - The orientation check (block/orient_check.tcl) gets the unpatched
#   block, one instance mirrored left to right (under a LEF copy declaring
#   SYMMETRY X), one mirrored top to bottom against its row (under a copy
#   declaring SYMMETRY X Y), optimize_mirroring run regardless of the LEF,
#   and a LEF copy declaring SYMMETRY X Y with optimize_mirroring's flips.
# Files made at run time go under build/test_block/ and are never committed.

namespace eval blkt {
    variable root $gadtest::root
    variable out [file join $root build test_block]
    variable cases [file join $root tests cases]
    variable fixtures [file join $root tests fixtures]
    variable tclsh [info nameofexecutable]
    variable base {}
    file mkdir $out
}

# blkt::lib CORNER -> the library's Liberty file of the corner (§6 names)
proc blkt::lib {corner} {
    variable root
    set f [dict get {tt gaddra__tt_025C_1v80.lib ss gaddra__ss_100C_1v60.lib} $corner]
    set p [file join $root lib $f]
    if {![file exists $p]} { error "no Liberty file $p: the timing tests need the library's own Liberty" }
    return $p
}

# blkt::tcl SCRIPT ARGS -> {exit-code output} of a product script in tclsh
proc blkt::tcl {script args} {
    variable tclsh
    return [gadtest::run $tclsh $script {*}$args]
}

# blkt::write NAME TEXT -> path of a file under build/test_block
proc blkt::write {name text} {
    variable out
    set p [file join $out $name]
    gadtest::write $p $text
    return $p
}

# blkt::report CORNER -> the captured report of the corner, without its
# leading comment lines (the verdict expects "corner" on line 1)
proc blkt::report {corner} {
    variable fixtures
    set lines {}
    foreach l [split [gadtest::read [file join $fixtures block_sta_$corner.rpt]] \n] {
        if {[string index $l 0] ne "#"} { lappend lines $l }
    }
    return [join $lines \n]
}

# blkt::verdict {CORNER RC TEXT} ... -> {exit-code output} of the verdict
# on those reports (each TEXT is written to a file first)
proc blkt::verdict {args} {
    set files {}
    set i 0
    foreach a $args {
        lassign $a corner rc text
        lappend files "$corner:$rc:[blkt::write v[incr i]_$corner.rpt $text]"
    }
    return [blkt::tcl block/sta_verdict.tcl {*}$files]
}

# blkt::sta CORNER LIB NETLIST TOP SDC REPORT -> {exit-code output} of
# block/sta.tcl without parasitics
proc blkt::sta {corner lib netlist top sdc report} {
    return [gadtest::run env BLK_CORNER=$corner BLK_LIB=$lib BLK_NETLIST=$netlist BLK_TOP=$top \
        BLK_SDC=$sdc BLK_REPORT=$report sta -no_init -no_splash -exit block/sta.tcl]
}

# blkt::flow NAME PATCH TARGETS -> {exit-code output} of make TARGETS in a
# fresh copy (PATCH may be empty); the copy's path is blkt::dir NAME
proc blkt::flow {name patch args} {
    set dst [gadtest::copy $name $patch]
    return [gadtest::run -dir $dst make {*}$args]
}
proc blkt::dir {name} { return [file join $gadtest::root build copies $name] }

# blkt::verdict_of NAME STEP -> the verdict line kept by the copy, or ""
proc blkt::verdict_of {name step} {
    set f [file join [blkt::dir $name] build block $step.txt]
    if {![file exists $f]} { return "" }
    return [string trim [gadtest::read $f]]
}

# blkt::steps -> every verdict step of the block gate, read from
# block/block.mk's BLOCK_VERDICTS (so that a step added there is run here)
proc blkt::steps {} {
    variable root
    set mk [gadtest::read [file join $root block block.mk]]
    if {![regexp -line {^BLOCK_VERDICTS = \$\(foreach s,([a-z_ ]+),} $mk -> steps]} {
        error "no BLOCK_VERDICTS line in block/block.mk"
    }
    return $steps
}

# blkt::base -> {exit-code output} of make -k on every verdict file of
# the unpatched copy, run once; exit 0 means that every check decided
# (a decided failure still writes its verdict file)
proc blkt::base {} {
    variable base
    if {$base eq ""} {
        set targets [lmap s [blkt::steps] {string cat build/block/ $s .txt}]
        lassign [blkt::flow block_base {} -k {*}$targets] rc out
        set base [list $rc $out]
    }
    return $base
}

# blkt::vcounts -> dict cell -> number of its instances in block/gad_block.v
proc blkt::vcounts {} {
    variable root
    set d [dict create]
    foreach {-> c} [regexp -all -inline -line {^\s*(gad_\w+)\s+\S+\s*\(} [gadtest::read [file join $root block gad_block.v]]] {
        dict incr d $c
    }
    return $d
}

# blkt::decided RC OUT -- make's exit code must be 0 (every check asked for
# decided, pass or fail); otherwise the end of its output is the error
proc blkt::decided {rc out} {
    gadtest::expect {$rc == 0} "make exited $rc:\n[string range $out end-2000 end]"
}

# ================================================================ SDC (§8) and corners (§6)
gadtest::case "block sdc: block/gad_block.sdc and block.mk's corner-RC pairs match §8 and §6" {
    lassign [blkt::tcl block/sdc_check.tcl block/gad_block.sdc block/block.mk $blkt::cases/block_sdc_expected.txt] rc out
    gadtest::expect {$rc == 0 && [string match "sdc\tblock\tpass*" $out]} $out
}
foreach {patch what} {
    block_sdc_derate_late  "late derate 1.06 (just past 1.05)"
    block_sdc_derate_early "early derate 0.94 (just past 0.95)"
    block_rc_pairs_swapped "tt paired with max and ss with nom"
} {
    gadtest::case "block sdc: a copy with the $what fails" [list apply {{patch} {
        set dst [gadtest::copy blkt_$patch $patch.patch]
        lassign [gadtest::run -dir $dst $blkt::tclsh block/sdc_check.tcl block/gad_block.sdc block/block.mk \
            $blkt::cases/block_sdc_expected.txt] rc out
        gadtest::expect {$rc == 1 && [string match "sdc\tblock\tfail*" $out]} $out
    }} $patch]
}
gadtest::case "block sdc: each value 1% off, up and down, fails alone" {
    set sdc [gadtest::read block/gad_block.sdc]
    foreach {item value} {clock 10.0 input 2.0 transition 0.1 load 0.005 max_transition 1.5} {
        foreach f {1.01 0.99} {
            set new [format %g [expr {$value * $f}]]
            switch $item {
                clock          { set t [string map [list "-period $value" "-period $new"] $sdc] }
                input          { set t [string map [list "set_input_delay  $value" "set_input_delay $new"] $sdc] }
                transition     { set t [string map [list "set_input_transition $value" "set_input_transition $new"] $sdc] }
                load           { set t [string map [list "set_load $value" "set_load $new"] $sdc] }
                max_transition { set t [string map [list "set_max_transition $value" "set_max_transition $new"] $sdc] }
            }
            gadtest::expect {$t ne $sdc} "no $item line to change"
            set p [blkt::write sdc_$item$f.sdc $t]
            lassign [blkt::tcl block/sdc_check.tcl $p block/block.mk $blkt::cases/block_sdc_expected.txt] rc out
            gadtest::expect {$rc == 1 && [regexp {fail\t[^;]*$} $out]} "$item x$f: $out"
        }
    }
    foreach {from to} {"set_max_fanout 10" "set_max_fanout 11" "set_max_fanout 10" "set_max_fanout 9"
                       "-name vclk" "-name vclk2" "set_output_delay 2.0" "set_output_delay 2.02"} {
        set p [blkt::write sdc_x.sdc [string map [list $from $to] $sdc]]
        lassign [blkt::tcl block/sdc_check.tcl $p block/block.mk $blkt::cases/block_sdc_expected.txt] rc out
        gadtest::expect {$rc == 1} "$to: $out"
    }
}
gadtest::case "block sdc: a missing, truncated or garbled SDC fails" {
    set sdc [gadtest::read block/gad_block.sdc]
    lassign [blkt::tcl block/sdc_check.tcl $blkt::out/no_such.sdc block/block.mk $blkt::cases/block_sdc_expected.txt] rc out
    gadtest::expect {$rc == 2} "missing: $out"
    set lines [split [string trimright $sdc \n] \n]
    set p [blkt::write sdc_cut.sdc [join [lrange $lines 0 end-1] \n]]
    lassign [blkt::tcl block/sdc_check.tcl $p block/block.mk $blkt::cases/block_sdc_expected.txt] rc out
    gadtest::expect {$rc == 1 && [string match "*no max_fanout*" $out]} "truncated: $out"
    set p [blkt::write sdc_garbled.sdc "$sdc\nset_max_fanout ten \[current_design\]\n"]
    lassign [blkt::tcl block/sdc_check.tcl $p block/block.mk $blkt::cases/block_sdc_expected.txt] rc out
    gadtest::expect {$rc == 1 && [string match "*not one of the expected commands*" $out]} "garbled: $out"
    set p [blkt::write sdc_twice.sdc "$sdc\nset_load 0.005 \[all_outputs\]\n"]
    lassign [blkt::tcl block/sdc_check.tcl $p block/block.mk $blkt::cases/block_sdc_expected.txt] rc out
    gadtest::expect {$rc == 1 && [string match "*set twice*" $out]} "twice: $out"
}

# ================================================================ timing verdict
gadtest::case "block sta verdict: the captured tt and ss reports pass, and the summary is read from them" {
    lassign [blkt::verdict [list tt nom [blkt::report tt]] [list ss max [blkt::report ss]]] rc out
    gadtest::expect {$rc == 0 && [string match "*sta\tblock\tpass\t*" $out]} $out
    gadtest::expect {[string match "*worst setup slack 5.4234 ns (ss), worst hold slack 4.1821 ns (tt)*" $out]} $out
}
gadtest::case "block sta verdict: the least slack over the corners, in both orders" {
    # unequal slacks: tt setup 1.0 / hold 0.3, ss setup 0.4 / hold 2.0
    set tt [regsub -line {^worst slack max .*$} [blkt::report tt] {worst slack max 1.0000}]
    set tt [regsub -line {^worst slack min .*$} $tt {worst slack min 0.3000}]
    set ss [regsub -line {^worst slack max .*$} [blkt::report ss] {worst slack max 0.4000}]
    set ss [regsub -line {^worst slack min .*$} $ss {worst slack min 2.0000}]
    foreach order [list [list [list tt nom $tt] [list ss max $ss]] [list [list ss max $ss] [list tt nom $tt]]] {
        lassign [blkt::verdict {*}$order] rc out
        gadtest::expect {$rc == 0} $out
        gadtest::expect {[string match "*worst setup slack 0.4000 ns (ss), worst hold slack 0.3000 ns (tt)*" $out]} $out
    }
}
gadtest::case "block sta verdict: one corner's negative slack fails, whichever corner comes first" {
    foreach {mm what} {max setup min hold} {
        set ss [regsub -line "^worst slack $mm .*\$" [blkt::report ss] "worst slack $mm -0.0001"]
        foreach order [list [list [list tt nom [blkt::report tt]] [list ss max $ss]] [list [list ss max $ss] [list tt nom [blkt::report tt]]]] {
            lassign [blkt::verdict {*}$order] rc out
            gadtest::expect {$rc == 1 && [string match "*ss: $what slack -0.0001 ns*" $out]} "$what: $out"
        }
    }
    # zero slack is met
    set ss [regsub -line "^worst slack max .*\$" [blkt::report ss] "worst slack max 0.0000"]
    lassign [blkt::verdict [list tt nom [blkt::report tt]] [list ss max $ss]] rc out
    gadtest::expect {$rc == 0} "zero slack: $out"
}
gadtest::case "block sta verdict: a transition or fanout past its limit in one corner fails" {
    set row {t_u1_2/Y                                1.5000    0.2685    1.2315 (MET)}
    set bad {t_u1_2/Y                                1.5000    1.5001   -0.0001 (VIOLATED)}
    set ss [string map [list $row $bad] [blkt::report ss]]
    gadtest::expect {$ss ne [blkt::report ss]} "no slew row to change"
    lassign [blkt::verdict [list tt nom [blkt::report tt]] [list ss max $ss]] rc out
    gadtest::expect {$rc == 1 && [string match "*ss: max transition 1.5001 ns at t_u1_2/Y*" $out]} $out
    set row {t_u0/Y                                   10      3      7 (MET)}
    set bad {t_u0/Y                                   10     11     -1 (VIOLATED)}
    set tt [string map [list $row $bad "counted_fanout\tt_u0/Y\t3" "counted_fanout\tt_u0/Y\t11"] [blkt::report tt]]
    lassign [blkt::verdict [list tt nom $tt] [list ss max [blkt::report ss]]] rc out
    gadtest::expect {$rc == 1 && [string match "*tt: fanout 11 at t_u0/Y over its limit 10*" $out]} $out
}
gadtest::case "block sta verdict: the greatest counted fanout is judged, in both orders" {
    # OpenSTA's row is left at 3 (as with a Liberty without fanout_load);
    # one pin's count is 11, another's 1
    set tt [blkt::report tt]
    foreach {first second} [list "a0\t11" "a1\t1" "a0\t1" "a1\t11"] {
        set t [string map [list "counted_fanout\ta0\t1" "counted_fanout\t$first" "counted_fanout\ta1\t1" "counted_fanout\t$second"] $tt]
        lassign [blkt::verdict [list tt nom $t]] rc out
        gadtest::expect {$rc == 1 && [string match "*counted fanout 11 at*over the limit 10*" $out]} $out
    }
}
gadtest::case "block sta verdict: one instance without a Liberty cell in one corner fails, named, whichever corner comes first" {
    set ss [string map [list "liberty_cells\t34 of 34 instances" "no_liberty_cell\th0\tgad_ha_x1\nliberty_cells\t33 of 34 instances"] [blkt::report ss]]
    gadtest::expect {$ss ne [blkt::report ss]} "no liberty_cells line to change"
    foreach order [list [list [list tt nom [blkt::report tt]] [list ss max $ss]] [list [list ss max $ss] [list tt nom [blkt::report tt]]]] {
        lassign [blkt::verdict {*}$order] rc out
        gadtest::expect {$rc == 1 && [string match "*ss: 1 instances without a Liberty cell, not timed: h0 (gad_ha_x1)*" $out]} $out
    }
}
gadtest::case "block sta verdict: an OpenSTA fanout that disagrees with the netlist count fails" {
    set row {t_u0/Y                                   10      3      7 (MET)}
    set t [string map [list $row {a0                                       10      0     10 (MET)}] [blkt::report tt]]
    lassign [blkt::verdict [list tt nom $t]] rc out
    gadtest::expect {$rc == 1 && [string match "*OpenSTA gives fanout 0 at a0, the netlist has 1 loads*" $out]} $out
}
gadtest::case "block sta verdict: missing, truncated, garbled or mismatched reports cannot pass" {
    set tt [blkt::report tt]
    lassign [blkt::tcl block/sta_verdict.tcl tt:nom:$blkt::out/no_such.rpt] rc out
    gadtest::expect {$rc == 2} "missing: $out"
    lassign [blkt::tcl block/sta_verdict.tcl] rc out
    gadtest::expect {$rc == 2} "no argument: $out"
    set lines [split $tt \n]
    foreach {what text} [list \
        "cut short"             [join [lrange $lines 0 60] \n] \
        "no worst slack max"    [regsub -line {^worst slack max .*$} $tt {}] \
        "unreadable slack"      [regsub -line {^worst slack min .*$} $tt {worst slack min 4.18x}] \
        "no max slew section"   [string map {"max slew" "max slewing"} $tt] \
        "no max fanout row"     [regsub -line {^t_u0/Y\s+10\s+3\s+7 \(MET\)$} $tt {}] \
        "no counted fanout"     [regsub -all -line {^counted_fanout\t.*$} $tt {}] \
        "no liberty_cells line" [regsub -line {^liberty_cells\t.*$} $tt {}] \
        "garbled liberty_cells" [string map {"34 of 34 instances" "34 of 3x4 instances"} $tt] \
        "unlisted black box"    [string map {"34 of 34 instances" "33 of 34 instances"} $tt] \
        "unannotated drivers"   [string map {"Found 0 unannotated" "Found 2 unannotated"} $tt] \
        "no annotation line"    [string map {"Found 0 partially unannotated drivers." ""} $tt] \
        "no path report"        [regsub -all -line {^.*slack \((MET|VIOLATED)\)$} $tt {}] \
        "wrong corner name"     [string map {"corner\ttt" "corner\tss"} $tt] \
    ] {
        lassign [blkt::verdict [list tt nom $text]] rc out
        gadtest::expect {$rc == 2 || ($rc == 1 && $what eq "unannotated drivers")} "$what: exit $rc: $out"
        gadtest::expect {![string match "*\tpass\t*" $out]} "$what passed: $out"
    }
    # the corner-RC pair and the Liberty must be the corner's
    lassign [blkt::verdict [list tt max $tt]] rc out
    gadtest::expect {$rc == 2 && [string match "*are not the 'max' rules*" $out]} "rc pair: $out"
    lassign [blkt::verdict [list tt nom [string map {gaddra__tt_025C gaddra__ss_100C} $tt]]] rc out
    gadtest::expect {$rc == 2 && [string match "*not the tt corner's*" $out]} "liberty: $out"
}

# ---------------------------------------------------------------- planted timing cases (real OpenSTA runs)
foreach n {10 11} {
    gadtest::case "block sta: one inverter driving $n inverters [expr {$n > 10 ? {fails} : {passes}}] the fanout limit of 10 (tt and ss)" [list apply {{n} {
        set args {}
        foreach {c} {tt ss} {
            set rpt $blkt::out/fanout${n}_$c.rpt
            lassign [blkt::sta $c [blkt::lib $c] $blkt::cases/block_fanout$n.v fanout$n block/gad_block.sdc $rpt] rc out
            gadtest::expect {$rc == 0} "sta: $out"
            lappend args $c:-:$rpt
        }
        lassign [blkt::tcl block/sta_verdict.tcl {*}$args] rc out
        if {$n > 10} {
            gadtest::expect {$rc == 1 && [string match "*fanout 11 at d0/Y over its limit 10*" $out]} $out
        } else {
            gadtest::expect {$rc == 0} $out
        }
    }} $n]
}
gadtest::case "block sta: an output load 2% below / above the 1.5 ns transition limit passes / fails" {
    set lib [blkt::lib tt]
    lassign [gadtest::run env PROBE_LIB=$lib PROBE_NETLIST=$blkt::cases/block_slew.v PROBE_SDC=block/gad_block.sdc \
        PROBE_LIMIT=1.5 sta -no_init -no_splash -exit $blkt::cases/block_slew_probe.tcl] rc out
    gadtest::expect {$rc == 0 && [regexp {load\t([0-9.eE+-]+)\tslew} $out -> load]} "probe: $out"
    set sdc [gadtest::read block/gad_block.sdc]
    foreach {f want} {0.98 0 1.02 1} {
        set l [expr {$load * $f}]
        set s [blkt::write slew_$f.sdc "$sdc\nset_load $l \[get_ports y\]\n"]
        set rpt $blkt::out/slew_$f.rpt
        lassign [blkt::sta tt $lib $blkt::cases/block_slew.v slew $s $rpt] rc out
        gadtest::expect {$rc == 0} "sta: $out"
        lassign [blkt::tcl block/sta_verdict.tcl tt:-:$rpt] rc out
        gadtest::expect {$rc == $want} "load $l pF (x$f): $out"
        if {$want} { gadtest::expect {[regexp {max transition 1\.5[0-9]* ns at (d0/Y|y) over its limit 1\.5} $out]} $out }
    }
}
gadtest::case "block sta: an instance of a cell the Liberty lacks (an OpenSTA black box) fails, named, at tt and ss" {
    set args {}
    foreach c {tt ss} {
        set rpt $blkt::out/unlinked_$c.rpt
        lassign [blkt::sta $c [blkt::lib $c] $blkt::cases/block_unlinked.v unlinked block/gad_block.sdc $rpt] rc out
        gadtest::expect {$rc == 0} "sta: $out"
        lappend args $c:-:$rpt
    }
    lassign [blkt::tcl block/sta_verdict.tcl {*}$args] rc out
    gadtest::expect {$rc == 1} $out
    foreach c {tt ss} {
        gadtest::expect {[string match "*\t$c: 1 instances without a Liberty cell, not timed: u1 (gad_nocell_x1);*" $out] ||
                         [string match "*; $c: 1 instances without a Liberty cell, not timed: u1 (gad_nocell_x1);*" $out]} "$c: $out"
    }
    # the same netlist without it passes
    set v [string map [list "  gad_nocell_x1 u1 (.A(a), .Y(z));\n" "  gad_inv_x1 u1 (.A(a), .Y(z));\n"] [gadtest::read $blkt::cases/block_unlinked.v]]
    set rpt $blkt::out/linked_tt.rpt
    lassign [blkt::sta tt [blkt::lib tt] [blkt::write linked.v $v] unlinked block/gad_block.sdc $rpt] rc out
    gadtest::expect {$rc == 0} "sta: $out"
    lassign [blkt::tcl block/sta_verdict.tcl tt:-:$rpt] rc out
    gadtest::expect {$rc == 0 && [string match "*liberty_cells*" [gadtest::read $rpt]]} $out
}
gadtest::case "block sta: a missing Liberty, netlist or SDC stops block/sta.tcl" {
    set lib [blkt::lib tt]
    foreach {l n s} [list $blkt::out/none.lib $blkt::cases/block_slew.v block/gad_block.sdc \
                          $lib $blkt::out/none.v block/gad_block.sdc \
                          $lib $blkt::cases/block_slew.v $blkt::out/none.sdc] {
        lassign [blkt::sta tt $l $n slew $s $blkt::out/none.rpt] rc out
        gadtest::expect {$rc != 0} "ran with $l $n $s"
        gadtest::expect {![file exists $blkt::out/none.rpt]} "left a report"
    }
}

# ================================================================ router verdict
gadtest::case "block route verdict: an empty report passes, a real violation report fails" {
    lassign [blkt::tcl block/route_verdict.tcl [blkt::write route_empty.rpt ""]] rc out
    gadtest::expect {$rc == 0} $out
    lassign [blkt::tcl block/route_verdict.tcl $blkt::fixtures/block_route_violations.rpt] rc out
    gadtest::expect {$rc == 1 && [string match "*5 router violations (Short 5)*" $out]} $out
}
gadtest::case "block route verdict: a missing or garbled report cannot pass" {
    lassign [blkt::tcl block/route_verdict.tcl $blkt::out/none.rpt] rc out
    gadtest::expect {$rc == 2} $out
    set t [gadtest::read $blkt::fixtures/block_route_violations.rpt]
    foreach {what text} [list "garbled line" "$t\nsomething else\n" \
                              "item without bbox" [regsub -all -line {^\tbbox.*$} $t {}]] {
        lassign [blkt::tcl block/route_verdict.tcl [blkt::write route_bad.rpt $text]] rc out
        gadtest::expect {$rc == 2} "$what: $out"
    }
}

# ================================================================ the block's netlist (§10)
gadtest::case "block netlist: block/gad_block.v uses every logic cell of the list (34 gad_inv_x1, 3 gad_ha_x1) and nothing else" {
    set n [blkt::vcounts]
    foreach c [gadtest::cells logic] {
        gadtest::expect {[dict exists $n $c] && [dict get $n $c] > 0} "no $c in block/gad_block.v: $n"
    }
    foreach c [dict keys $n] {
        gadtest::expect {[lsearch -exact [gadtest::cells logic] $c] >= 0} "$c is not a logic cell of char/cells.tcl: $n"
    }
    gadtest::expect {[dict get $n gad_inv_x1] == 34 && [dict get $n gad_ha_x1] == 3} $n
}

# ================================================================ schematic writer
gadtest::case "block v2spice: the block's netlist gives 34 gad_inv_x1 and 3 gad_ha_x1 with the CDL's pin order" {
    set o $blkt::out/gad_block.spice
    set cdl [lmap c [gadtest::cells] {string cat cells/ $c / $c .cdl}]
    lassign [blkt::tcl block/v2spice.tcl block/gad_block.v gad_block $o {*}$cdl] rc out
    gadtest::expect {$rc == 0} $out
    set t [gadtest::read $o]
    gadtest::expect {[llength [regexp -all -inline -line {^X\S+ .* gad_inv_x1$} $t]] == 34} $t
    gadtest::expect {[llength [regexp -all -inline -line {^X\S+ .* gad_ha_x1$} $t]] == 3} $t
    gadtest::expect {[string match "*\nXt_u0 a4 t0 VGND VVDD VDD gad_inv_x1\n*" $t]} $t
    # A B COUT SUM, the order of gad_ha_x1's CDL
    gadtest::expect {[string match "*\nXh2 k0 k1 k2 s2 VGND VVDD VDD gad_ha_x1\n*" $t]} $t
    gadtest::expect {[string match "*\n.subckt gad_block a0 a1 a2 a3 a4 y0 y1 y2 y3 z0 z1 z2 z3 z4 z5 s0 s1 s2 k2 VGND VVDD VDD\n*" $t]} $t
}
gadtest::case "block v2spice: escaped names become distinct plain names; a colliding rename fails" {
    set v {module esc (\a[0] , \a[1] , y);
  input \a[0] , \a[1] ;
  output y;
  wire \n[0] ;
  gad_inv_x1 \u[0]  (.A(\a[0] ), .Y(\n[0] ));
  gad_inv_x1 u1 (.A(\n[0] ), .Y(y));
  gad_inv_x1 u2 (.A(\a[1] ), .Y(y));
endmodule
}
    set o $blkt::out/esc.spice
    lassign [blkt::tcl block/v2spice.tcl [blkt::write esc.v $v] esc $o cells/gad_inv_x1/gad_inv_x1.cdl] rc out
    gadtest::expect {$rc == 0} $out
    set t [gadtest::read $o]
    gadtest::expect {[string match "*.subckt esc a_0_ a_1_ y VGND VVDD VDD*" $t]} $t
    gadtest::expect {[string match "*Xu_0_ a_0_ n_0_ VGND*" $t] && [string match "*Xu2 a_1_ y VGND*" $t]} $t
    # \a[0] and a_0_ would both become a_0_
    set v2 [string map {"wire \\n\[0\] ;" "wire \\n\[0\] , a_0_;" ".A(\\n\[0\] ), .Y(y)" ".A(a_0_), .Y(y)"} $v]
    gadtest::expect {$v2 ne $v} "no change made"
    lassign [blkt::tcl block/v2spice.tcl [blkt::write esc2.v $v2] esc $o cells/gad_inv_x1/gad_inv_x1.cdl] rc out
    gadtest::expect {$rc == 1 && [string match "*collides*" $out]} $out
}
gadtest::case "block v2spice: an unknown cell, a pin left open, an unknown pin or a missing CDL fails" {
    foreach {what v} {
        "unknown cell" "module m (a, y);\n input a;\n output y;\n gad_nand_x1 u (.A(a), .Y(y));\nendmodule\n"
        "pin left open" "module m (a, y);\n input a;\n output y;\n gad_inv_x1 u (.A(a));\nendmodule\n"
        "unknown pin" "module m (a, y);\n input a;\n output y;\n gad_inv_x1 u (.A(a), .Y(y), .B(a));\nendmodule\n"
        "unreadable statement" "module m (a, y);\n input a;\n output y;\n assign y = ~a;\nendmodule\n"
    } {
        lassign [blkt::tcl block/v2spice.tcl [blkt::write m.v $v] m $blkt::out/m.spice cells/gad_inv_x1/gad_inv_x1.cdl] rc out
        gadtest::expect {$rc == 1} "$what: $out"
    }
    lassign [blkt::tcl block/v2spice.tcl block/gad_block.v gad_block $blkt::out/m.spice $blkt::out/none.cdl] rc out
    gadtest::expect {$rc == 1} "missing CDL: $out"
}

# ================================================================ flow runs in copies
gadtest::case "block flow: the unpatched block's route, power-grid, orientation, DRC, LVS and timing verdicts pass" {
    lassign [blkt::base] rc out
    blkt::decided $rc $out
    foreach step {route power orient drc lvs sta} name {block block block gad_block block block} {
        set v [blkt::verdict_of block_base $step]
        gadtest::expect {[string match "$step\t$name\tpass\t*" $v]} "$step: '$v'\n[string range $out end-2000 end]"
    }
    # the reasons: no router item, every poly.11 where expected and nothing
    # else, LVS unique, both corners timed
    gadtest::expect {[string match "*lists no violation*" [blkt::verdict_of block_base route]]} [blkt::verdict_of block_base route]
    gadtest::expect {[regexp {magic poly\.11 (\d+) of \1 expected.*magic other 0, klayout items 0} [blkt::verdict_of block_base drc]]} [blkt::verdict_of block_base drc]
    gadtest::expect {[string match "*netlists match uniquely*" [blkt::verdict_of block_base lvs]]} [blkt::verdict_of block_base lvs]
    gadtest::expect {[string match "*corners tt,ss" [blkt::verdict_of block_base sta]]} [blkt::verdict_of block_base sta]
}
gadtest::case "block flow: the unpatched block's extraction gives no warning" {
    lassign [blkt::base] rc out
    blkt::decided $rc $out
    set ext [gadtest::read [file join [blkt::dir block_base] build block gad_block.lvs.spice.feedback]]
    gadtest::expect {$ext eq "feedback\t0\n"} "extraction warnings: $ext"
}
gadtest::case "block flow: the merged GDS carries every cell from its GDS and every pin on the drawing datatype" {
    lassign [blkt::base] rc out
    blkt::decided $rc $out
    set d [file join [blkt::dir block_base] build block]
    set inst [gadtest::read $d/gad_block.inst]
    # each logic cell as often as block/gad_block.v has it, and gad_gr placed by the flow
    dict for {c n} [blkt::vcounts] {
        gadtest::expect {[string match "*inst\t$c\t$n\n*" $inst]} "$c $n: $inst"
    }
    gadtest::expect {[string match "*inst\tgad_inv_x1\t34\n*" $inst] && [string match "*inst\tgad_ha_x1\t3\n*" $inst]} $inst
    gadtest::expect {[regexp {inst\tgad_gr\t([0-9]+)} $inst -> ngr] && $ngr > 0} $inst
    set py {
import sys, klayout.db as db
l = db.Layout(); l.read(sys.argv[1]); top = l.cell("gad_block")
bad = 0; names = set()
for li in l.layer_indexes():
    info = l.get_info(li)
    if info.datatype != 16 or info.layer < 67 or info.layer > 72: continue
    draw = l.find_layer(info.layer, 20)
    for s in top.shapes(li).each(db.Shapes.STexts):
        names.add(s.text.string)
        p = s.text.trans.disp
        probe = db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)
        if draw is None or top.begin_shapes_rec_touching(draw, probe).at_end(): bad += 1
for c in sys.argv[2:]:
    cc = l.cell(c)
    if cc is None or cc.is_empty(): print("empty cell", c); bad += 1
print("pins", " ".join(sorted(names)), "off-drawing", bad)
}
    set python python3
    if {[info exists ::env(PYTHON_EXE)]} { set python $::env(PYTHON_EXE) }
    lassign [gadtest::run $python -c $py $d/gad_block.gds {*}[gadtest::cells]] rc out
    set want "pins VDD VGND VVDD a0 a1 a2 a3 a4 k2 s0 s1 s2 y0 y1 y2 y3 z0 z1 z2 z3 z4 z5 off-drawing 0"
    gadtest::expect {$rc == 0 && [string trim $out] eq $want} $out
}
gadtest::case "block flow: VDD drawn on met1 fails the power check" {
    lassign [blkt::flow block_vdd_met1 block_vdd_on_met1.patch build/block/power.txt] rc out
    blkt::decided $rc $out
    set v [blkt::verdict_of block_vdd_met1 power]
    gadtest::expect {[string match "power\tblock\tfail\t*VDD has * shape(s) on met1*" $v]} "'$v'\n[string range $out end-1500 end]"
}
gadtest::case "block flow: VDD straps cut from the met2 lines (no via3) fail the power check and LVS" {
    lassign [blkt::flow block_no_via3 block_vdd_no_via3.patch -k build/block/power.txt build/block/lvs.txt] rc out
    blkt::decided $rc $out
    set p [blkt::verdict_of block_no_via3 power]
    gadtest::expect {[string match "power\tblock\tfail\t*has no via3*" $p]} "power: '$p'\n[string range $out end-1500 end]"
    set l [blkt::verdict_of block_no_via3 lvs]
    gadtest::expect {[string match "lvs\tblock\tfail\t*" $l]} "lvs: '$l'"
}
gadtest::case "block flow: a net opened after routing passes the router's report and fails LVS" {
    lassign [blkt::flow block_open block_route_open.patch -k build/block/route.txt build/block/lvs.txt] rc out
    blkt::decided $rc $out
    set r [blkt::verdict_of block_open route]
    gadtest::expect {[string match "route\tblock\tpass\t*" $r]} "route: '$r'\n[string range $out end-1500 end]"
    set l [blkt::verdict_of block_open lvs]
    gadtest::expect {[string match "lvs\tblock\tfail\t*" $l]} "lvs: '$l'"
}
gadtest::case "block flow: VDD via cuts 0.195 um apart (rule 0.2 um) are named by the DRC; 0.2 um in the product are not" {
    lassign [blkt::base] rc out
    blkt::decided $rc $out
    set v [blkt::verdict_of block_base drc]
    gadtest::expect {[regexp {^drc\tgad_block\tpass\t.*magic other 0, klayout items 0} $v] && ![string match "*via*" $v]} "product: '$v'"
    lassign [blkt::flow block_via_pitch block_via_pitch_short.patch build/block/drc.txt] rc out
    blkt::decided $rc $out
    set v [blkt::verdict_of block_via_pitch drc]
    gadtest::expect {[string match "drc\tgad_block\tfail\t*via2.2*" $v]} "'$v'\n[string range $out end-1500 end]"
}
gadtest::case "block lvs: a missing extraction-warning file or netlist, or a missing netgen, cannot pass" {
    lassign [blkt::base] rc out
    blkt::decided $rc $out
    set d [file join [blkt::dir block_base] build block]
    set lay $blkt::out/lay.spice
    file copy -force $d/gad_block.lvs.spice $lay
    file delete -force $lay.feedback
    lassign [blkt::tcl block/lvs.tcl $lay $d/gad_block.schem.spice gad_block $blkt::out/lvs1] rc out
    gadtest::expect {$rc == 2} "no feedback file: $out"
    gadtest::write $lay.feedback "warning\tLabel \"VDD\" attached to more than one unconnected node: m4_1\nfeedback\t1\n"
    lassign [blkt::tcl block/lvs.tcl $lay $d/gad_block.schem.spice gad_block $blkt::out/lvs2] rc out
    gadtest::expect {$rc == 1 && [string match "*1 extraction warnings*VDD*" $out]} "warning: $out"
    gadtest::write $lay.feedback "feedback\t0\n"
    lassign [blkt::tcl block/lvs.tcl $lay $blkt::out/none.spice gad_block $blkt::out/lvs3] rc out
    gadtest::expect {$rc == 2} "no schematic: $out"
    # no netgen on PATH
    set path {}
    foreach p [split $::env(PATH) :] { if {![file exists [file join $p netgen]]} { lappend path $p } }
    lassign [gadtest::run env PATH=[join $path :] $blkt::tclsh block/lvs.tcl $lay $d/gad_block.schem.spice gad_block $blkt::out/lvs4] rc out
    gadtest::expect {$rc == 2 && [string match "*netgen*" $out]} "no netgen: $out"
}

# ================================================================ orientations (§2.5)
# blkt::lef_symmetry LEF -> dict cell -> its SYMMETRY words
proc blkt::lef_symmetry {lef} {
    set d [dict create]
    set cell ""
    foreach l [split [gadtest::read $lef] \n] {
        if {[regexp {^MACRO\s+(\S+)} $l -> cell]} continue
        if {$cell ne "" && [regexp {^\s+SYMMETRY\s+([^;]*);} $l -> sym]} { dict set d $cell [string trim $sym] }
        if {[regexp {^END\s+(\S+)} $l -> e] && $e eq $cell} { set cell "" }
    }
    return $d
}
# blkt::sym_lef NAME SYM -> a copy of the copy NAME's lib/gaddra.lef in
# which every MACRO declares SYMMETRY SYM (the SITE is left as it is), as
# a path relative to the copy
proc blkt::sym_lef {name sym} {
    set dir [blkt::dir $name]
    set out {}
    set in 0
    foreach l [split [gadtest::read [file join $dir lib gaddra.lef]] \n] {
        if {[regexp {^MACRO\s} $l]} { set in 1 }
        if {[regexp {^END\s} $l]} { set in 0 }
        if {$in && [regexp {^(\s+)SYMMETRY\s} $l -> sp]} { set l "${sp}SYMMETRY $sym ;" }
        lappend out $l
    }
    set f gaddra_[string map {" " ""} $sym].lef
    gadtest::write [file join $dir build $f] [join $out \n]
    return build/$f
}
gadtest::case "block orient: optimize_mirroring runs in the unpatched flow only if every cell's LEF declares SYMMETRY Y" {
    lassign [blkt::base] rc out
    blkt::decided $rc $out
    set syms [blkt::lef_symmetry [file join [blkt::dir block_base] lib gaddra.lef]]
    gadtest::expect {[dict size $syms] >= 2} "SYMMETRY of the LEF's cells: $syms"
    set all_y 1
    dict for {c sym} $syms { if {[lsearch -exact $sym Y] < 0} { set all_y 0 } }
    set log [gadtest::read [file join [blkt::dir block_base] build block place.log]]
    if {$all_y} {
        gadtest::expect {[string match "*place: optimize_mirroring run: every cell declares SYMMETRY Y*" $log]} "$syms: [string range $log end-600 end]"
    } else {
        gadtest::expect {[string match "*place: optimize_mirroring not run: no SYMMETRY Y in the LEF of *" $log]} "$syms: [string range $log end-600 end]"
        # and the orientation check finds only N and FS
        set v [blkt::verdict_of block_base orient]
        gadtest::expect {[regexp {\((FS \d+, N \d+);} $v]} $v
    }
}
gadtest::case "block orient: one instance mirrored to FN or S under SYMMETRY X fails the orientation check alone" {
    # the LEF is a copy declaring SYMMETRY X, whatever lib/gaddra.lef declares
    set dst [gadtest::copy block_one_flipped block_place_one_flipped.patch]
    lassign [gadtest::run -dir $dst make build/block/orient.txt BLOCK_LEF=[blkt::sym_lef block_one_flipped X]] rc out
    blkt::decided $rc $out
    set v [blkt::verdict_of block_one_flipped orient]
    gadtest::expect {[regexp {^orient\tblock\tfail\t1 of \d+ instances in an orientation not allowed: gad_inv_x1 t_u0 is (FN|S) in row ROW_\d+ \((N|FS)\), which SYMMETRY X does not allow \(} $v]} "'$v'\n[string range $out end-1500 end]"
    # check_placement said nothing about it
    set log [gadtest::read [file join [blkt::dir block_one_flipped] build block place.log]]
    gadtest::expect {![regexp -nocase {orient|symmetry} [regsub -all -line {^place: .*$} $log {}]]} "check_placement: [string range $log end-800 end]"
}
gadtest::case "block orient: optimize_mirroring run whatever the LEF says (as OpenROAD-flow-scripts does) fails under SYMMETRY X" {
    # the LEF is a copy declaring SYMMETRY X, whatever lib/gaddra.lef declares
    set dst [gadtest::copy block_mirror_always block_place_mirror_always.patch]
    lassign [gadtest::run -dir $dst make build/block/orient.txt BLOCK_LEF=[blkt::sym_lef block_mirror_always X]] rc out
    blkt::decided $rc $out
    set v [blkt::verdict_of block_mirror_always orient]
    gadtest::expect {[regexp {^orient\tblock\tfail\t([1-9]\d*) of \d+ instances in an orientation not allowed: (gad_inv_x1|gad_ha_x1) \S+ is (FN|S) } $v]} "'$v'\n[string range $out end-1500 end]"
}
gadtest::case "block orient: with a LEF copy declaring SYMMETRY X Y, optimize_mirroring runs and FN and S pass" {
    set dst [gadtest::copy block_xy]
    set lef [blkt::sym_lef block_xy "X Y"]
    lassign [gadtest::run -dir $dst make build/block/orient.txt BLOCK_LEF=$lef] rc out
    blkt::decided $rc $out
    set log [gadtest::read [file join $dst build block place.log]]
    gadtest::expect {[string match "*place: optimize_mirroring run: every cell declares SYMMETRY Y*" $log]} [string range $log end-600 end]
    set v [blkt::verdict_of block_xy orient]
    gadtest::expect {[regexp {^orient\tblock\tpass\t.*\((FN [1-9]\d*, FS \d+, N \d+, S \d+|FN [1-9]\d*, FS \d+, N \d+|FS \d+, N \d+, S [1-9]\d*);} $v]} "'$v'"
}
gadtest::case "block orient: one instance mirrored top to bottom against its row fails alone, even under SYMMETRY X Y" {
    set dst [gadtest::copy block_row_flip block_place_one_row_flip.patch]
    lassign [gadtest::run -dir $dst make build/block/orient.txt BLOCK_LEF=[blkt::sym_lef block_row_flip "X Y"]] rc out
    blkt::decided $rc $out
    set v [blkt::verdict_of block_row_flip orient]
    gadtest::expect {[regexp {^orient\tblock\tfail\t1 of \d+ instances in an orientation not allowed: gad_inv_x1 t_u0 is (FS|FN) in row ROW_\d+ \(N\) \(|^orient\tblock\tfail\t1 of \d+ instances in an orientation not allowed: gad_inv_x1 t_u0 is (N|S) in row ROW_\d+ \(FS\) \(} $v]} "'$v'\n[string range $out end-1500 end]"
}
gadtest::case "block orient: a missing or empty database cannot pass" {
    foreach {what f} [list missing $blkt::out/none.odb empty [blkt::write empty.odb ""]] {
        lassign [gadtest::run env BLK_IN=$f openroad -no_init -no_splash -exit block/orient_check.tcl] rc out
        gadtest::expect {$rc == 2 && [string match "*orient\t-\tfail\tcannot run: *missing or empty input*" $out]} "$what: $out"
    }
}

# ================================================================ report_power (§9.6)
# blkt::preport CORNER -> the captured report_power file of the corner
proc blkt::preport {corner} {
    variable fixtures
    return [gadtest::read [file join $fixtures block_report_power_$corner.rpt]]
}
# blkt::pverdict {CORNER RC TEXT} ... -> {exit-code output} of the
# report_power verdict on those texts
proc blkt::pverdict {args} {
    set files {}
    set i 0
    foreach a $args {
        lassign $a corner rc text
        lappend files "$corner:$rc:[blkt::write p[incr i]_$corner.rpt $text]"
    }
    return [blkt::tcl block/power_report_verdict.tcl {*}$files]
}
# blkt::lib_axis CORNER AXIS DIR -> a copy of the library's Liberty file of
# the corner under DIR, its power_lut_template's variable_1 set to AXIS
proc blkt::lib_axis {corner axis dir} {
    set t [gadtest::read [blkt::lib $corner]]
    set n [regsub {(power_lut_template \([^)]*\) \{\s*variable_1 : )[a-z_]+( ;)} $t "\\1$axis\\2" t]
    if {$n != 1} { error "no power_lut_template variable_1 line in [blkt::lib $corner]" }
    set p [file join $dir [file tail [blkt::lib $corner]]]
    gadtest::write $p $t
    return $p
}
gadtest::case "block power report: the captured tt and ss reports pass, each corner's total power read from them" {
    lassign [blkt::pverdict [list tt nom [blkt::preport tt]] [list ss max [blkt::preport ss]]] rc out
    gadtest::expect {$rc == 0 && [string match "*power_report\tblock\tpass\ttt: total 6.607864e-06 W (internal 2.031925e-06, switching 4.575830e-06, leakage 1.085764e-10); ss: total 5.291573e-06 W*; input activity 0.1 per clock period (vclk 10.000000 ns), duty 0.5, on every input; no warning*" $out]} $out
}
gadtest::case "block power report: one warning, error or critical line in one corner fails, named" {
    foreach msg {"Warning 1645: gad_block.nom.spef line 298, no name map entry for 999."
                 "\[WARNING STA-1645\] gad_block.nom.spef line 298, no name map entry for 999."
                 "Critical 226: InternalPower.cc line 166, unsupported table axes"
                 "Error: power_report.tcl, 30 cannot open 'x.spef'."} {
        set ss [string map [list "Found 0 unannotated drivers." "$msg\nFound 0 unannotated drivers."] [blkt::preport ss]]
        foreach order [list [list [list tt nom [blkt::preport tt]] [list ss max $ss]] [list [list ss max $ss] [list tt nom [blkt::preport tt]]]] {
            lassign [blkt::pverdict {*}$order] rc out
            gadtest::expect {$rc == 1 && [string first "power_report\tblock\tfail\tss: $msg; tt: total 6.607864e-06 W" $out] >= 0} "$msg: $out"
        }
    }
}
gadtest::case "block power report: a non-zero exit, an unannotated driver or no switching power fails; the least switching power passes" {
    set tt [blkt::preport tt]
    lassign [blkt::pverdict [list tt nom [string map [list "exit\t0" "exit\t1"] $tt]]] rc out
    gadtest::expect {$rc == 1 && [string match "*tt: OpenSTA exited 1*" $out]} "exit 1: $out"
    lassign [blkt::pverdict [list tt nom [string map {"Found 0 partially" "Found 1 partially"} $tt]]] rc out
    gadtest::expect {$rc == 1 && [string match "*tt: 1 partially unannotated drivers*" $out]} "unannotated: $out"
    foreach {sw want} {0.000000e+00 1 1.000000e-12 0} {
        set t [regsub -line {^(Total\s+\S+\s+)\S+} $tt "\\1$sw"]
        lassign [blkt::pverdict [list tt nom $t]] rc out
        gadtest::expect {$rc == $want} "switching $sw: $out"
        if {$want} { gadtest::expect {[string match "*tt: no switching power*" $out]} $out }
    }
}
gadtest::case "block power report: missing, cut, garbled or mismatched output cannot be decided" {
    set tt [blkt::preport tt]
    lassign [blkt::tcl block/power_report_verdict.tcl tt:nom:$blkt::out/no_such.rpt] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run: tt: no report_power output*" $out]} "missing: $out"
    lassign [blkt::tcl block/power_report_verdict.tcl] rc out
    gadtest::expect {$rc == 2} "no argument: $out"
    set lines [split [string trimright $tt \n] \n]
    foreach {what text reason} [list \
        "empty"              ""                                              "cut short" \
        "no exit line"       [join [lrange $lines 0 end-1] \n]               "cut short" \
        "cut in the table"   [join [concat [lrange $lines 0 12] [list "exit\t0"]] \n] "no 'end' line" \
        "no Total row"       [regsub -line {^Total\s.*$} $tt {}]            "no readable report_power Total row" \
        "garbled line"       [string map {"Clock  " "Clocks "} $tt]         "is not a line of power_report.tcl or report_power" \
        "garbled total"      [string map {"Total                2.031925e-06" "Total                2.03x925e-06"} $tt] "is not a line" \
        "no activity line"   [regsub -line {^activity\t.*$} $tt {}]         "no 'activity' line" \
        "no annotation line" [regsub -line {^Found 0 unannotated.*$} $tt {}] "no 'unannotated drivers' line" \
        "two Total rows"     [string map [list "end\ttt" "Total                1 1 1 3 100.0%\nend\ttt"] $tt] "a second 'Total' row" \
        "wrong corner"       [string map {"corner\ttt" "corner\tss"} $tt]   "does not start with" \
    ] {
        lassign [blkt::pverdict [list tt nom $text]] rc out
        gadtest::expect {$rc == 2 && [string match "*cannot run: *$reason*" $out]} "$what: exit $rc: $out"
    }
    lassign [blkt::pverdict [list tt max $tt]] rc out
    gadtest::expect {$rc == 2 && [string match "*are not the 'max' rules*" $out]} "rc pair: $out"
    lassign [blkt::pverdict [list tt nom [string map {gaddra__tt_025C gaddra__ss_100C} $tt]]] rc out
    gadtest::expect {$rc == 2 && [string match "*not the tt corner's*" $out]} "liberty: $out"
}
gadtest::case "block power report: power template axis input_net_transition stops OpenSTA (STA-0226) and fails; input_transition_time passes; a SPEF warning fails" {
    set name block_power_axes
    set dst [gadtest::copy $name]
    lassign [gadtest::run -dir $dst make build/block/3_route.odb] rc out
    blkt::decided $rc $out
    foreach {axis want} {input_net_transition fail input_transition_time pass} {
        set dir [file join $dst build $axis]
        set libs {}
        foreach c {tt ss} { lappend libs BLOCK_LIB_$c=[blkt::lib_axis $c $axis $dir] }
        # (no file deleted: make must remake the reports because the paths changed)
        lassign [gadtest::run -dir $dst make build/block/power_report.txt {*}$libs] rc out
        blkt::decided $rc $out
        set v [blkt::verdict_of $name power_report]
        if {$want eq "fail"} {
            gadtest::expect {[regexp {^power_report\tblock\tfail\ttt: Critical 226: .*unsupported table axes; ss: Critical 226: .*unsupported table axes$} $v]} "$axis: '$v'"
        } else {
            gadtest::expect {[regexp {^power_report\tblock\tpass\ttt: total [0-9.e+-]+ W .*; ss: total [0-9.e+-]+ W .*no warning$} $v]} "$axis: '$v'"
        }
    }
    # a real warning: one name-map reference of the tt (nom) parasitics broken
    set spef [file join $dst build block gad_block.nom.spef]
    set t [gadtest::read $spef]
    set n [regsub {\*D_NET \*1 } $t {*D_NET *999 } t]
    gadtest::expect {$n == 1} "no '*D_NET *1' in $spef"
    gadtest::write $spef $t
    lassign [gadtest::run -dir $dst make build/block/power_report.txt {*}$libs] rc out
    blkt::decided $rc $out
    set v [blkt::verdict_of $name power_report]
    gadtest::expect {[regexp {^power_report\tblock\tfail\ttt: Warning 1645: .*no name map entry for 999\.; ss: total } $v]} "warning: '$v'"
}
gadtest::case "block power report: the unpatched block's report_power passes at tt and ss with the library's Liberty" {
    lassign [blkt::base] rc out
    blkt::decided $rc $out
    set v [blkt::verdict_of block_base power_report]
    gadtest::expect {[regexp {^power_report\tblock\tpass\ttt: total [0-9.e+-]+ W .*; ss: total [0-9.e+-]+ W .*no warning$} $v]} "'$v'"
}

# ================================================================ make settings
gadtest::case "block make: BLOCK_DRC_EXPECTED, BLOCK_CORNERS and BLOCK_RC_* cannot be set from the environment (make or make -e) or the command line" {
    set dst [gadtest::copy block_override]
    set fake $blkt::cases/drc/drc_expected_plus1.txt
    foreach {var value} [list BLOCK_DRC_EXPECTED $fake BLOCK_CORNERS tt BLOCK_RC_tt max] {
        foreach how {env env-e cmdline} {
            if {$how eq "env"} {
                lassign [gadtest::run -dir $dst env $var=$value make -n build/block/drc.txt build/block/sta.txt build/block/power_report.txt] rc out
            } elseif {$how eq "env-e"} {
                lassign [gadtest::run -dir $dst env $var=$value make -e -n build/block/drc.txt build/block/sta.txt build/block/power_report.txt] rc out
            } else {
                lassign [gadtest::run -dir $dst make -n build/block/drc.txt build/block/sta.txt build/block/power_report.txt $var=$value] rc out
            }
            gadtest::expect {$rc == 0} "$var by $how: $out"
            gadtest::expect {[string match "*drc_verdict.tcl gad_block * signoff/drc_expected.txt*" $out]} "$var by $how: DRC expectations: [string range $out end-1500 end]"
            gadtest::expect {[string match "*sta_verdict.tcl tt:nom:build/block/sta_tt.rpt ss:max:build/block/sta_ss.rpt*" $out]} "$var by $how: corners: [string range $out end-1500 end]"
            gadtest::expect {[string match "*power_report_verdict.tcl *tt:nom:build/block/report_power_tt.rpt ss:max:build/block/report_power_ss.rpt*" $out]} "$var by $how: power corners"
            gadtest::expect {![string match "*drc_expected_plus1*" $out]} "$var by $how: the fake expectations were used"
        }
    }
}
gadtest::case "block config: every setting of block/config.tcl is read by a block script" {
    set cfg [gadtest::read block/config.tcl]
    set names [regexp -all -inline -line {^blk::set_cfg\s+(\S+)} $cfg]
    gadtest::expect {[llength $names] > 10} "settings: $names"
    set src ""
    foreach f [glob block/*.tcl] { if {[file tail $f] ne "config.tcl"} { append src [gadtest::read $f] } }
    foreach {-> n} $names {
        gadtest::expect {[regexp "blk::C $n\\M" $src]} "block setting '$n' is read by no block script"
    }
    gadtest::expect {![string match "*io_seed*" $cfg]} "io_seed is back"
}

# ================================================================ gate
gadtest::case "block gate: block.txt holds the verdict and, once, the total-dose statement; a failed, garbled or missing step fails" {
    set d $blkt::out/gate
    file delete -force $d
    set a [blkt::write gate/a.txt "route\tblock\tpass\tfine\n"]
    set b [blkt::write gate/b.txt "sta\tblock\tpass\tfine\n"]
    lassign [blkt::tcl block/gate.tcl $d/block.txt $d $a $b] rc out
    set t [gadtest::read $d/block.txt]
    gadtest::expect {$rc == 0 && [string match "block\tgad_block\tpass\tevery step passed: route, sta\n*" $t]} "$out\n$t"
    set dose "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."
    gadtest::expect {[llength [regexp -all -inline -line "^[string map {. \\.} $dose]\$" $t]] == 1} $t
    foreach {what text want} [list failed "sta\tblock\tfail\tslack\n" "not passed: sta" \
                                   garbled "sta block pass fine\n" "not passed: b.txt unreadable" \
                                   two-lines "sta\tblock\tpass\tx\nsta\tblock\tpass\ty\n" "not passed: b.txt unreadable"] {
        set b [blkt::write gate/b.txt $text]
        lassign [blkt::tcl block/gate.tcl $d/block.txt $d $a $b] rc out
        gadtest::expect {$rc == 1 && [string match "block\tgad_block\tfail\t$want\n*" [gadtest::read $d/block.txt]]} "$what: $out"
    }
    lassign [blkt::tcl block/gate.tcl $d/block.txt $d $a $d/none.txt] rc out
    gadtest::expect {$rc == 1 && [string match "*none.txt missing*" [gadtest::read $d/block.txt]]} "missing: $out"
}
