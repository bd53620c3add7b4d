# Tests of the logical-effort sizing (Gaddra specification §4.2):
# sizing/sizing.tcl reruns the measurement (Magic-drawn and -extracted
# test devices, ngspice at tt) and sizing/lib.tcl compares every figure
# with the committed sizing/report.md within sz::tol.  The comparer is
# tested on copies of the committed report changed in one place; each
# least/greatest choice of sizing/lib.tcl on unequal inputs in both
# orders, and on a copy patched to choose the greatest
# (tests/patches/sizing_least_is_greatest.patch).
source [file join $gadtest::root signoff lib.tcl]
source [file join $gadtest::root sizing lib.tcl]

namespace eval sizetest {
    variable report [gadtest::read [file join $gadtest::root sizing report.md]]
}

# sizetest::scale text key factor -> the report with figure KEY times FACTOR
proc sizetest::scale {text key factor} {
    set re "(\\| `$key` \\| )(\[-+0-9.eE\]+)( \\|)"
    if {![regexp -- $re $text -> a v b]} { error "no figure $key in the report" }
    set nv [format %.10g [expr {$v * $factor}]]
    set n [regsub -- $re $text "\\1$nv\\3" out]
    if {$n != 1} { error "figure $key replaced $n times" }
    return $out
}
proc sizetest::value {text key} {
    if {![regexp -- "\\| `$key` \\| (\[-+0-9.eE\]+) \\|" $text -> v]} { error "no figure $key" }
    return $v
}

# ---------------------------------------------------------------- the rerun
gadtest::case "sizing: make sizing reruns the measurement; every figure within 1% of sizing/report.md" {
    lassign [gadtest::run make sizing] rc out
    gadtest::expect {$rc == 0} $out
    set v [gadtest::read build/sizing/check.txt]
    gadtest::expect {[string match "sizing\treport\tpass\t*" $v]} $v
    gadtest::expect {[lindex [split $v \n] 1] eq $gad::dose} "second line: $v"
    set r [gadtest::read build/sizing/report.md]
    gadtest::expect {[string first "No radiation or silicon results are claimed: total-dose behaviour was not simulated." $r] >= 0} "statement"
}

gadtest::case "sizing: the committed report has every section, and names its run (command and commit)" {
    set p [sz::parse_report $sizetest::report]
    foreach s $sz::sections { gadtest::expect {$s in [dict get $p sections]} "section $s" }
    gadtest::expect {[dict size [dict get $p figs]] > 100} "[dict size [dict get $p figs]] figures"
    gadtest::expect {[regexp {Made by `make sizing-update` on the tree of commit [0-9a-f]{7}[,\s]} $sizetest::report]} "run line"
    gadtest::expect {[string first "total-dose behaviour was not simulated" $sizetest::report] >= 0} "statement"
    gadtest::expect {[sz::compare $sizetest::report $sizetest::report] eq {}} "a report against itself"
}

# ---------------------------------------------------------------- the tolerance, both sides, one figure per section
foreach key {w_elt_proc reff_n_x_wl_magic cg_n_over_r p_inv_ref gamma_ref pn_least_avg pn_equal fit_pfet_w g_sep2_g1 g_nest3_g3 out_156p5651ff_delay rec_pfet_w_inv_x1} {
    gadtest::case "sizing compare: $key changed just past 1% fails (up and down), just inside passes" [list apply {{key} {
        set r $sizetest::report
        foreach f {1.0102 0.9898} {
            set p [sz::compare [sizetest::scale $r $key $f] $r]
            gadtest::expect {[llength $p] == 1 && [string match "figure $key: *" [lindex $p 0]]} "x$f: $p"
        }
        foreach f {1.0098 0.9902} {
            set p [sz::compare [sizetest::scale $r $key $f] $r]
            gadtest::expect {[llength $p] == 0} "x$f: $p"
        }
    }} $key]
}

# ---------------------------------------------------------------- a garbled or missing report
gadtest::case "sizing compare: a missing section fails, naming it" {
    set r $sizetest::report
    set a [string first "\n## P/N ratio\n" $r]
    set b [string first "\n## Logical effort of ELT stacks\n" $r]
    gadtest::expect {$a > 0 && $b > $a} "sections found"
    set cut [string replace $r $a [expr {$b - 1}] ""]
    set p [sz::compare $cut $r]
    gadtest::expect {"committed report: no section \"P/N ratio\"" in $p} $p
    gadtest::expect {[lsearch -glob $p "figure pn_least_avg: missing from the committed report"] >= 0} $p
}
gadtest::case "sizing compare: a garbled figure fails, naming it" {
    set r $sizetest::report
    set v [sizetest::value $r tau_ref]
    set g [string map [list "| `tau_ref` | $v |" "| `tau_ref` | ${v}x |"] $r]
    set p [sz::compare $g $r]
    gadtest::expect {[llength $p] == 1 && [string match "*figure tau_ref in \"Inverter: parasitic delay and gamma\" has no number*" [lindex $p 0]]} $p
}
gadtest::case "sizing compare: a figure missing from one side fails; an empty or repeated one fails" {
    set r $sizetest::report
    set v [sizetest::value $r cin_ref]
    set line [lindex [regexp -inline -line "^\\| `cin_ref` \\|.*$" $r] 0]
    set gone [string map [list "$line\n" ""] $r]
    gadtest::expect {[sz::compare $gone $r] eq [list "figure cin_ref: missing from the committed report"]} [sz::compare $gone $r]
    gadtest::expect {[sz::compare $r $gone] eq [list "figure cin_ref: in the committed report but not regenerated"]} [sz::compare $r $gone]
    set p [sz::compare "" $r]
    gadtest::expect {[llength $p] > 0} "empty committed report"
    set p [sz::compare $r ""]
    gadtest::expect {"regenerated report: no figure" in $p} $p
    set twice [string map [list "$line\n" "$line\n$line\n"] $r]
    gadtest::expect {[string match "*appears twice*" [sz::compare $twice $r]]} "repeated"
}
gadtest::case "sizing check: a missing report cannot run (exit 2), a report missing a section fails (exit 1), reasons named" {
    lassign [gadtest::run tclsh sizing/sizing.tcl check sizing/report.md build/tests/sizing/none.md] rc out
    gadtest::expect {$rc == 2 && [string match "*sizing\t-\tfail\tcannot run: no *none.md*" $out]} $out
    file mkdir build/tests/sizing
    gadtest::write build/tests/sizing/cut.md [string map {"## Output stages" "## Output"} $sizetest::report]
    lassign [gadtest::run tclsh sizing/sizing.tcl check build/tests/sizing/cut.md sizing/report.md] rc out
    gadtest::expect {$rc == 1 && [string match "*sizing\treport\tfail\t*no section \"Output stages\"*" $out]} $out
}

# ---------------------------------------------------------------- least/greatest choices
# unequal inputs, given in increasing and in decreasing x order
proc sizetest::least_cases {} {
    set xs {0.73 1.46 2.19 2.92 4.38}
    set ys [lmap x $xs {expr {($x - 1.8) ** 2 + 0.5 * $x}}]
    return [list $xs $ys [lreverse $xs] [lreverse $ys]]
}
proc sizetest::least_checks {} {
    lassign [sizetest::least_cases] xs ys rx ry
    # the parabola through (1.46, 2.19, 2.92) of a quadratic is exact: 1.55
    foreach {a b} [list $xs $ys $rx $ry] {
        set v [sz::least_parabola $a $b]
        if {abs($v - 1.55) > 1e-9} { error "least_parabola gave $v, not 1.55" }
    }
    # least at the end of the range: refused, in either order
    foreach {a b} [list {1 2 3} {1 2 3} {3 2 1} {3 2 1}] {
        if {![catch {sz::least_parabola $a $b} err] || ![string match "*end of the range*" $err]} { error "no refusal: $err" }
    }
    # stage count of least delay: H 22.54, p 1.892 gives 2 (odd: 3);
    # H 1000 gives 5 (odd 5)
    foreach {H p par n} {22.54 1.892 any 2 22.54 1.892 odd 3 1000 1.892 any 5 0.5 1.892 any 1} {
        set got [lindex [sz::best_stages $H $p $par] 0]
        if {$got != $n} { error "best_stages $H $p $par gave $got, not $n" }
    }
    # the least-squares parabola's least: unequal points in either order;
    # a curve with a greatest and no least is refused
    set xs {1.0 1.5 2.0 2.5 3.0}
    set ys [lmap x $xs {expr {2.0 * ($x - 2.2) ** 2 + 70.0}}]
    foreach {a b} [list $xs $ys [lreverse $xs] [lreverse $ys]] {
        lassign [sz::quad_least $a $b] xv yv qa
        if {abs($xv - 2.2) > 1e-9 || abs($yv - 70.0) > 1e-9 || abs($qa - 2.0) > 1e-9} { error "quad_least gave $xv $yv $qa" }
    }
    set neg [lmap y $ys {expr {140.0 - $y}}]
    if {![catch {sz::quad_least $xs $neg} err] || ![string match "*no least*" $err]} { error "quad_least took a greatest: $err" }
    # the least of several choices, given in either order
    foreach items [list {{2 2.52 76.25} {4 4.34 78.38}} {{4 4.34 78.38} {2 2.52 76.25}}] {
        set got [sz::least_of $items]
        if {$got ne {2 2.52 76.25}} { error "least_of gave $got" }
    }
    # the first sign change of rise minus fall, in either order
    foreach {a b} [list {1 2 4 8} {30 20 5 -10} {8 4 2 1} {-10 5 20 30}] {
        set v [sz::crossing $a $b]
        if {abs($v - (4 + 4 * 5 / 15.0)) > 1e-9} { error "crossing gave $v" }
    }
    return ok
}
gadtest::case "sizing lib: least mean delay, stage count, least of several, crossing on unequal inputs in both orders" {
    sizetest::least_checks
}
gadtest::case "sizing lib: the least-delay check fails on a copy that picks the greatest (sizing_least_is_greatest.patch)" {
    set dst [gadtest::copy sizing_greatest sizing_least_is_greatest.patch]
    set i [interp create]
    set rc [catch {
        $i eval [list source [file join $dst sizing lib.tcl]]
        $i eval {namespace eval sizetest {}}
        $i eval [list proc sizetest::least_cases {} [info body sizetest::least_cases]]
        $i eval [list proc sizetest::least_checks {} [info body sizetest::least_checks]]
        $i eval sizetest::least_checks
    } err]
    interp delete $i
    gadtest::expect {$rc != 0} "the patched copy passed: $err"
    gadtest::expect {[string match "*least value is at the end of the range*" $err] || [string match "least_parabola gave *" $err]} $err
}
gadtest::case "sizing lib: linear fit and interpolation" {
    lassign [sz::linfit {1 2 4} {3 5 9}] m b
    gadtest::expect {abs($m - 2) < 1e-12 && abs($b - 1) < 1e-12} "$m $b"
    gadtest::expect {abs([sz::interp {3 1 2} {30 10 20} 2.5] - 25) < 1e-12} "interp"
    gadtest::expect {[catch {sz::interp {1 2} {1 2} 3}]} "outside"
    gadtest::expect {[catch {sz::linfit {1 1} {1 2}}]} "equal x"
}

# ---------------------------------------------------------------- the cell's pfets (plan::cell_pfet_finger)
# sizing.tcl's run stops unless gad_inv_x1's extraction holds two
# pfet_01v8_hvt of plan::cell_pfet_finger: device lists as it reads them
namespace eval sizetest {
    variable nmos {sky130_fd_pr__nfet_01v8 1.725 0.15}
    proc pf {w} { return [list sky130_fd_pr__pfet_01v8_hvt $w 0.15] }
}
gadtest::case "sizing cell pfets: two of the plan's finger pass; one finger 0.005 um long or short fails, in either place" {
    set w 1.595
    gadtest::expect {[sz::cell_pfets [list $sizetest::nmos [sizetest::pf $w] [sizetest::pf $w]] $w] eq ""} "two of $w"
    foreach d {0.005 -0.005} {
        set w2 [expr {$w + $d}]
        foreach devs [list [list $sizetest::nmos [sizetest::pf $w2] [sizetest::pf $w]] [list $sizetest::nmos [sizetest::pf $w] [sizetest::pf $w2]]] {
            set p [sz::cell_pfets $devs $w]
            gadtest::expect {[string match "gad_inv_x1: extracted pfets of W * not two of $w um*" $p]} "$w2: $p"
        }
    }
}
gadtest::case "sizing cell pfets: one, three or no pfet, or a garbled W, fails with its reason" {
    set w 1.595
    foreach {devs n} [list [list $sizetest::nmos [sizetest::pf $w]] 1 \
                           [list $sizetest::nmos [sizetest::pf $w] [sizetest::pf $w] [sizetest::pf $w]] 3 \
                           [list $sizetest::nmos] 0 {} 0] {
        set p [sz::cell_pfets $devs $w]
        gadtest::expect {[string match "gad_inv_x1: $n pfet_01v8_hvt extracted *" $p]} "$n: $p"
    }
    set p [sz::cell_pfets [list $sizetest::nmos [sizetest::pf 1.59x] [sizetest::pf $w]] $w]
    gadtest::expect {[string match "gad_inv_x1: extracted pfets of W 1.59x 1.595, not two*" $p]} "garbled: $p"
}
gadtest::case "sizing cell pfets: the plan's finger is the cell's drawn pfet_w and its CDL's W" {
    namespace eval ::plan {}
    source [file join $gadtest::root sizing plan.tcl]
    set t [gadtest::read [file join $gadtest::root cells gad_inv_x1 gad_inv_x1.tcl]]
    gadtest::expect {[regexp {variable pfet_w\s+([0-9.]+)} $t -> dw] && $dw == $plan::cell_pfet_finger} "pfet_w [expr {[info exists dw] ? $dw : {?}}] plan $plan::cell_pfet_finger"
    gadtest::expect {$plan::fit_finger == $plan::cell_pfet_finger} "fit_finger $plan::fit_finger"
    set cdl [gadtest::read [file join $gadtest::root cells gad_inv_x1 gad_inv_x1.cdl]]
    set ws [regexp -all -inline {pfet_01v8_hvt w=([0-9.]+)} $cdl]
    gadtest::expect {[llength $ws] == 4 && [lindex $ws 1] == $plan::cell_pfet_finger && [lindex $ws 3] == $plan::cell_pfet_finger} "CDL: $ws"
}

# ------------------------------------------------ gad_inv_x1's input capacitance on three benches
# The same figure measured three ways that share no bench: the sizing
# chain (cin_cell, sizing/report.md), the FO4 bench (cin_fF of
# char/fo4/report.md) and the characterizer's tt Liberty (pin A
# capacitance).  They must agree within sizetest::cin_tol of their mean,
# which catches a factor of 2 or a unit slip in any one of them.
namespace eval sizetest { variable cin_tol 0.05 }
proc sizetest::fo4_cin {text} {
    if {![regexp -line {^\| gad_inv_x1 \|(?: [-+0-9.eE]+ \|){5} ([-+0-9.eE]+) \|$} $text -> v]} { error "no gad_inv_x1 row with a cin_fF figure in the FO4 report" }
    return $v
}
proc sizetest::lib_cin_ff {text} {
    if {![regexp {cell \(gad_inv_x1\).*?pin \(A\) \{[^\}]*?\n\s*capacitance : ([-+0-9.eE]+) ;} $text -> v]} { error "no pin A capacitance of gad_inv_x1 in the Liberty" }
    return [expr {$v * 1000.0}]
}
# sizetest::cin_problems {name value ...} -> problems: each value more
# than cin_tol off the mean of all
proc sizetest::cin_problems {named} {
    variable cin_tol
    set vals [dict values $named]
    set mean [expr {[tcl::mathop::+ {*}$vals] / double([llength $vals])}]
    set p {}
    dict for {k v} $named {
        if {abs($v - $mean) > $cin_tol * $mean} { lappend p [format "%s %.4g fF is more than %g%% off the mean %.4g fF" $k $v [expr {100 * $cin_tol}] $mean] }
    }
    return $p
}
proc sizetest::cins {} {
    return [dict create \
        sizing [sizetest::value $sizetest::report cin_cell] \
        fo4 [sizetest::fo4_cin [gadtest::read char/fo4/report.md]] \
        liberty [sizetest::lib_cin_ff [gadtest::read lib/gaddra__tt_025C_1v80.lib]]]
}
gadtest::case "cross-bench: gad_inv_x1's input capacitance in sizing/report.md, char/fo4/report.md and the tt Liberty agree within 5%" {
    set c [sizetest::cins]
    gadtest::expect {[dict size $c] == 3} $c
    set p [sizetest::cin_problems $c]
    gadtest::expect {[llength $p] == 0} "$c: $p"
}
gadtest::case "cross-bench: any one input capacitance doubled or halved fails, naming it; 4% off passes" {
    set c [sizetest::cins]
    foreach k [dict keys $c] {
        foreach f {2.0 0.5} {
            set d [dict replace $c $k [expr {[dict get $c $k] * $f}]]
            set p [sizetest::cin_problems $d]
            gadtest::expect {[string match "*$k *" [join $p]]} "$k x $f: $p"
        }
        set d [dict replace $c $k [expr {[dict get $c $k] * 1.04}]]
        set p [sizetest::cin_problems $d]
        gadtest::expect {[llength $p] == 0} "$k x 1.04: $p"
    }
}
gadtest::case "cross-bench: a report without the figure cannot be read" {
    set rc [catch {sizetest::fo4_cin "| sky130_fd_sc_hd__inv_1 | 1 | 2 | 3 | 4 | 5 | 6 |"} e1]
    gadtest::expect {$rc && [string match "*no gad_inv_x1 row*" $e1]} $e1
    set rc [catch {sizetest::lib_cin_ff "library (x) { cell (gad_inv_x1) { area : 1 ; } }"} e2]
    gadtest::expect {$rc && [string match "*no pin A capacitance*" $e2]} $e2
    set rc [catch {sizetest::value "| `cin_ref` | 7.9 | fF | x |" cin_cell} e3]
    gadtest::expect {$rc && [string match "*no figure cin_cell*" $e3]} $e3
}
