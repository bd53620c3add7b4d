#!/usr/bin/env tclsh
# Compares the Liberty with the independent bench (Gaddra specification
# §7.7, §9.4).
#   tclsh char/indep/compare.tcl CELL LIBERTY RESULT [LIBERTY RESULT ...]
# one Liberty file and one char/indep/run.tcl result per corner.  Prints
# "indep<TAB>CELL<TAB>pass|fail<TAB>reason", a line saying that total-dose
# behaviour was not simulated, then one line per figure.
#
# The Liberty is read by char/indep/read_liberty.py (the PyPI package
# liberty-parser, in build/pyenv), not by the characterizer's or the
# writer's reader; each table's axes come from its template's variable_1
# and variable_2.  The result's corner must match the Liberty's nom_voltage
# and nom_temperature, and the Liberty's thresholds the bench's (50%
# delay, 20%-80% transition, slew_derate_from_library 1).
#
# gad_inv_x1, at the points of char/indep/points.tcl (each table at three
# or more points, two of them off the diagonal and mirror images of each
# other; checked here against the Liberty's own indices):
#   cell_rise, cell_fall     within 5% or 2 ps, whichever is larger (§9.4),
#                            and of the same sign (negative or not)
#   rise_transition, fall_transition
#                            within 10% or 2 ps, whichever is larger (§9.4)
#   rise_power, fall_power   within 10% (§9.4): the energy the cell's VVDD
#     and VDD gave over the edge, less the energy its load capacitor took
#     (output rising) or gave back (output falling) over that edge, both
#     measured as integrals of v*i.  For a linear load swinging rail to
#     rail that is 0.5*C*VDD^2 on each edge: the convention the Liberty
#     states in its header ("switching energy 0.5*C*V^2 per edge is not in
#     it")
#   pin capacitance          within 10% (§9.4): the mean over the rising
#     and falling step of area(v_source - v_pin) / (R * VDD) through the
#     bench's 6 kOhm resistor (char/indep/gad_inv_x1_cap.sp)
#   leakage per state, and cell_leakage_power against the mean of the
#     states                 within 10% (§9.4): VDD times the settled
#     supply current of a power-up transient (char/indep/gad_inv_x1_leak.sp)
#   timing_sense and function  equal to what the bench's settled outputs
#     show
# A figure listed in indep::misses (points.tcl) is judged and printed, and
# a miss of its bound is named in the verdict as a listed miss instead of
# failing it; tests/test_char.tcl holds each as a gadtest::miss.
# gad_gr: no pin and no timing in the Liberty; its pg_pins are VGND
#   primary_ground, VVDD primary_power, VDD nwell; and the bench's DC
#   run shows no path between the rails (each rail within 1 mV of its own
#   source through 1 TOhm).
set here [file dirname [file normalize [info script]]]
source [file join $here points.tcl]

namespace eval indep {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable problems {}
    variable listed {}
    variable checked 0
    variable detail {}
}

# ---------------------------------------------------------------- the Liberty
# indep::python -- the venv's python that has liberty-parser
proc indep::python {} {
    variable root
    set py [file join $root build pyenv bin python]
    if {![file executable $py]} {
        error "no Liberty reader: $py is missing (make setup installs it from char/indep/requirements.txt)"
    }
    return $py
}

# indep::readlib file -> the Liberty as read by read_liberty.py (see parse)
proc indep::readlib {file} {
    variable here
    if {![file exists $file]} { error "missing $file" }
    set rc [catch {exec [python] [file join $here read_liberty.py] $file 2>@1} out]
    if {$rc} { error "the Liberty reader refused [file tail $file]: [lindex [split $out \n] 0]" }
    return [parse $out]
}

# indep::parse text -> dict: name, attrs {NAME VALUE}, cells {CELL {...}}
# with per cell: attrs, leak {{WHEN VALUE} ...}, pg {PIN TYPE}, pins
# {PIN {DIR CAP}}, function {PIN EXPR}, arcs {{REL OUT SENSE TYPE} ...},
# parcs {{REL OUT} ...}, points {"REL OUT TABLE" {{SLEW LOAD VALUE} ...}}
proc indep::parse {text} {
    set L [dict create name "" attrs {} cells {}]
    if {[string trim $text] eq ""} { error "the reader gave no library" }
    set n 0
    foreach line [split [string trimright $text \n] \n] {
        incr n
        set f [split $line \t]
        set args [lrange $f 1 end]
        set k [lindex $f 0]
        set nf {library 1 attr 2 cell 1 cattr 3 leakage 3 pg_pin 3 pin 4 function 3 arc 5 parc 3 point 7}
        if {![dict exists $nf $k] || [llength $args] != [dict get $nf $k]} {
            error "reader line $n not understood: '$line'"
        }
        set c [lindex $args 0]
        if {$k ni {library attr cell} && ![dict exists $L cells $c]} { error "reader line $n: cell $c not opened" }
        switch -- $k {
            library { dict set L name $c }
            attr    { dict set L attrs {*}$args }
            cell    {
                if {[dict exists $L cells $c]} { error "cell $c twice in the Liberty" }
                dict set L cells $c [dict create attrs {} leak {} pg {} pins {} function {} arcs {} parcs {} points {}]
            }
            cattr   { dict set L cells $c attrs [lindex $args 1] [lindex $args 2] }
            leakage { dict with L cells $c { lappend leak [lrange $args 1 end] } }
            pg_pin  { dict set L cells $c pg [lindex $args 1] [lindex $args 2] }
            pin     { dict set L cells $c pins [lindex $args 1] [lrange $args 2 end] }
            function { dict set L cells $c function [lindex $args 1] [lindex $args 2] }
            arc     { dict with L cells $c { lappend arcs [lrange $args 1 end] } }
            parc    { dict with L cells $c { lappend parcs [lrange $args 1 end] } }
            point   {
                lassign $args c rel out tbl s l v
                foreach x [list $s $l $v] { if {![string is double -strict $x]} { error "reader line $n: '$x' is not a number" } }
                set key [list $rel $out $tbl]
                set pts [expr {[dict exists $L cells $c points $key] ? [dict get $L cells $c points $key] : {}}]
                lappend pts [list $s $l $v]
                dict set L cells $c points $key $pts
            }
        }
    }
    if {[dict get $L name] eq ""} { error "the reader gave no library" }
    return $L
}

proc indep::attr {L name} {
    if {![dict exists $L attrs $name]} { error "the Liberty has no $name" }
    return [dict get $L attrs $name]
}

# indep::scale text base -> the SI value of a Liberty unit such as "1ns",
# "1 pf", "1nW", "1V" whose base unit (s, f, w, v) is BASE
proc indep::scale {text base} {
    set t [string tolower [string map {" " ""} $text]]
    if {![regexp {^([0-9.]+)([a-z]*)$} $t -> num u] || ![string is double -strict $num]} { error "unit '$text' not understood" }
    if {[string index $u end] ne $base} { error "unit '$text' is not in $base" }
    set pre [string range $u 0 end-1]
    set p [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1.0 k 1e3]
    if {![dict exists $p $pre]} { error "unit '$text': prefix '$pre' not understood" }
    return [expr {$num * [dict get $p $pre]}]
}

# indep::units L -> dict time cap volt power energy (SI value of one unit)
proc indep::units {L} {
    set u [dict create]
    dict set u time [scale [attr $L time_unit] s]
    dict set u cap [scale [attr $L capacitive_load_unit] f]
    dict set u volt [scale [attr $L voltage_unit] v]
    dict set u power [scale [attr $L leakage_power_unit] w]
    # internal energy tables are in capacitive_load_unit * voltage_unit^2
    dict set u energy [expr {[dict get $u cap] * [dict get $u volt] ** 2}]
    return $u
}

# indep::positions values -> dict value -> its place (0 = least) among the
# distinct values, whatever order they come in
proc indep::positions {vals} {
    set d [dict create]
    set i 0
    foreach v [lsort -real -unique $vals] { dict set d $v $i; incr i }
    return $d
}

# indep::lookup pts slew load -> the table entry at that point (the
# Liberty's index must hold both, to 1 part in 1e6)
proc indep::lookup {pts slew load} {
    set hit {}
    foreach p $pts {
        lassign $p s l v
        if {abs($s - $slew) <= 1e-6 * $slew && abs($l - $load) <= 1e-6 * $load} { lappend hit $v }
    }
    if {[llength $hit] != 1} { error "[llength $hit] table entries at ($slew, $load), not one" }
    return [lindex $hit 0]
}

# indep::mirror_check pts names -> error unless the named points are three
# or more table entries, two of them off the diagonal and mirror images of
# each other across it, by their places in the table's own indices
proc indep::mirror_check {pts names} {
    variable points
    set sp [positions [lmap p $pts {lindex $p 0}]]
    set lp [positions [lmap p $pts {lindex $p 1}]]
    if {[dict size $sp] != [dict size $lp]} { error "the table is not square: no diagonal" }
    set at {}
    foreach nm $names {
        set i [lsearch -exact $points $nm]
        if {$i < 0 || $i % 3} { error "no point $nm in points.tcl" }
        set s [lindex $points [expr {$i + 1}]]; set l [lindex $points [expr {$i + 2}]]
        lookup $pts $s $l
        set ps {}; set pl {}
        dict for {v k} $sp { if {abs($v - $s) <= 1e-6 * $s} { set ps $k } }
        dict for {v k} $lp { if {abs($v - $l) <= 1e-6 * $l} { set pl $k } }
        lappend at [list $ps $pl]
    }
    if {[llength [lsort -unique $at]] < 3} { error "fewer than three points ([join $names ,])" }
    foreach a $at {
        lassign $a i j
        if {$i != $j && [list $j $i] in $at} { return }
    }
    error "no two points off the diagonal that mirror each other ([join $names ,]: places $at)"
}

# ---------------------------------------------------------------- judging
# indep::bound ref rel abs -- the larger of rel*|ref| and abs
proc indep::bound {ref rel abs} {
    set b [expr {$rel * abs($ref)}]
    if {$abs > $b} { set b $abs }
    return $b
}

# indep::listed corner table point -> the reason if that figure is a listed miss
proc indep::listed {corner tbl pt} {
    variable misses
    foreach {c t p why} $misses {
        if {$c eq $corner && $t eq $tbl && $p eq $pt} { return $why }
    }
    return ""
}

# indep::near corner what lib ind rel abs ?table point? -- a problem unless
# |lib-ind| <= bound(ind); a listed miss goes to indep::listed instead
proc indep::near {corner what lib ind rel abs {tbl ""} {pt ""}} {
    variable problems; variable checked; variable detail; variable listed
    incr checked
    set b [bound $ind $rel $abs]
    set pct [expr {$ind != 0 ? [format %+.2f%% [expr {100.0 * ($lib - $ind) / abs($ind)}]] : "-"}]
    set why [listed $corner $tbl $pt]
    set bad [expr {abs($lib - $ind) > $b}]
    set mark [expr {$bad ? ($why ne "" ? "LISTED MISS" : "FAIL") : ($why ne "" ? "within bound, listed as a miss" : "")}]
    lappend detail [format "  %-4s %-50s Liberty %-12s bench %-12s %s (bound %.3g) %s" $corner $what $lib [format %.6g $ind] $pct $b $mark]
    if {!$bad} return
    set msg "$corner $what: Liberty $lib, bench [format %.6g $ind] (bound [format %.3g $b])"
    if {$why ne ""} { lappend listed "$msg: $why" } else { lappend problems $msg }
}

proc indep::same {corner what lib ind} {
    variable problems; variable checked; variable detail
    incr checked
    lappend detail [format "  %-4s %-50s Liberty %-12s bench %s" $corner $what '$lib' '$ind']
    if {$lib ne $ind} { lappend problems "$corner $what: Liberty '$lib', bench '$ind'" }
}

proc indep::res {r name} {
    if {![dict exists $r $name]} { error "the bench result has no '$name'" }
    return [dict get $r $name]
}

# indep::feval expr a -> the value (0/1) of a one-input Liberty function at A = a
proc indep::feval {f a} {
    set e [string map [list A $a ! "!" & "&&" * "&&" | "||" + "||"] $f]
    if {![regexp {^[01!&|()^ ]+$} $e]} { error "function '$f' has a name other than A or an operator not read here" }
    return [expr "($e) ? 1 : 0"]
}

# the bench's figures of one table at one point, in SI units
proc indep::bench_figure {r tbl pt V} {
    set p [string tolower $pt]
    switch -- $tbl {
        cell_fall       { return [res $r ${p}_r_delay] }
        cell_rise       { return [res $r ${p}_f_delay] }
        fall_transition { return [res $r ${p}_r_tran] }
        rise_transition { return [res $r ${p}_f_tran] }
        fall_power      { set n ${p}_r }
        rise_power      { set n ${p}_f }
        default         { error "no bench figure for $tbl" }
    }
    # energy the supplies gave (ngspice's integral is negative when a
    # source delivers) less the energy that went into or came out of the load
    return [expr {-[res $r ${n}_esup] - abs([res $r ${n}_eload])}]
}

proc indep::gad_inv_x1 {L r corner} {
    variable points; variable judged
    set V [res $r volt]
    if {![dict exists $L cells gad_inv_x1]} { error "no cell gad_inv_x1 in the Liberty" }
    set C [dict get $L cells gad_inv_x1]
    set u [units $L]
    set arcs [lsearch -all -inline -index 0 [dict get $C arcs] A]
    if {[llength $arcs] != 1 || [lindex $arcs 0 1] ne "Y"} { error "not one timing arc A -> Y ([dict get $C arcs])" }
    if {[dict get $C parcs] ne {{A Y}}} { error "not one internal_power A -> Y ([dict get $C parcs])" }
    # each point's input edge as the bench made it: within 1% of its index
    # and the output settled at its rail at the window's end
    foreach {pt s c} $points {
        foreach e {r f} {
            set n [string tolower $pt]_$e
            set got [res $r ${n}_in]
            if {abs($got - $s * 1e-9) > 0.01 * $s * 1e-9} { error "bench input edge ${n}_in = $got s, not within 1% of $s ns" }
            set rail [expr {$e eq "r" ? 0.0 : $V}]
            foreach k {ystart yend} want [list [expr {$V - $rail}] $rail] {
                if {abs([res $r ${n}_$k] - $want) > 0.01 * $V} { error "bench output ${n}_$k = [res $r ${n}_$k] V, not settled at $want V" }
            }
            if {[dict exists $r ${n}_cd] && [res $r ${n}_cd] <= 0} { error "bench driver load ${n}_cd = [res $r ${n}_cd] F is not positive" }
        }
    }
    # the tables
    foreach {tbl names} $judged {
        set key [list A Y $tbl]
        if {![dict exists $C points $key]} { error "no $tbl table A -> Y" }
        set pts [dict get $C points $key]
        mirror_check $pts $names
        set power [string match *_power $tbl]
        foreach pt $names {
            set i [lsearch -exact $points $pt]
            set s [lindex $points [expr {$i + 1}]]; set c [lindex $points [expr {$i + 2}]]
            set lib [lookup $pts $s $c]
            set ind [expr {[bench_figure $r $tbl $pt $V] / [dict get $u [expr {$power ? "energy" : "time"}]]}]
            set what "$tbl at $pt ($s ns, $c pF)"
            switch -glob -- $tbl {
                cell_*   {
                    near $corner $what $lib $ind 0.05 [expr {2e-12 / [dict get $u time]}] $tbl $pt
                    # a delay may be negative (slow input, light load): the sign must agree
                    same $corner "sign of $tbl at $pt" [expr {$lib < 0 ? "negative" : "not negative"}] [expr {$ind < 0 ? "negative" : "not negative"}]
                }
                *_transition { near $corner $what $lib $ind 0.10 [expr {2e-12 / [dict get $u time]}] $tbl $pt }
                *_power  { near $corner $what $lib $ind 0.10 0 $tbl $pt }
            }
        }
    }
    # input capacitance
    set R [res $r cap_r]
    foreach k {cap_a_end1 cap_a_end2} want [list $V 0.0] {
        if {abs([res $r $k] - $want) > 0.001 * $V} { error "bench pin voltage $k = [res $r $k] V, not settled at $want V" }
    }
    set cr [expr {abs([res $r cap_area_rise]) / ($R * $V)}]
    set cf [expr {abs([res $r cap_area_fall]) / ($R * $V)}]
    set pa [dict get $C pins]
    if {![dict exists $pa A] || [lindex [dict get $pa A] 0] ne "input"} { error "no input pin A" }
    near $corner "pin A capacitance" [lindex [dict get $pa A] 1] [expr {($cr + $cf) / 2.0 / [dict get $u cap]}] 0.10 0 capacitance A
    # leakage per state: VDD times the settled current from VVDD and VDD
    foreach st {0 1} {
        set ia [expr {[res $r l${st}_vvdd_a] + [res $r l${st}_vdd_a]}]
        set ib [expr {[res $r l${st}_vvdd_b] + [res $r l${st}_vdd_b]}]
        if {abs($ia - $ib) > 0.01 * abs($ib)} { error "bench leakage at A=$st not settled: $ia A, then $ib A" }
        set sum [expr {$ib + [res $r l${st}_vgnd_b] + [res $r l${st}_va_b]}]
        set big [lindex [lsort -real [lmap x [list $ib [res $r l${st}_vgnd_b] [res $r l${st}_va_b]] {expr {abs($x)}}]] end]
        if {abs($sum) > 0.01 * $big} { error "bench leakage at A=$st: the sources' currents do not add to zero ($sum A)" }
        set leak($st) [expr {-$V * $ib / [dict get $u power]}]
    }
    set seen {}
    foreach l [dict get $C leak] {
        lassign $l when val
        switch -- $when {
            "!A" { near $corner "leakage_power when !A" $val $leak(0) 0.10 0 leakage !A; lappend seen !A }
            "A"  { near $corner "leakage_power when A" $val $leak(1) 0.10 0 leakage A; lappend seen A }
            default { error "leakage_power with an unknown state '$when'" }
        }
    }
    if {[lsort $seen] ne {!A A}} { error "leakage_power states: '$seen', not !A and A" }
    if {![dict exists $C attrs cell_leakage_power]} { error "no cell_leakage_power" }
    near $corner "cell_leakage_power (mean of the states)" [dict get $C attrs cell_leakage_power] [expr {($leak(0) + $leak(1)) / 2.0}] 0.10 0 cell_leakage_power -
    # DC truth table from the settled outputs: sense and function
    foreach st {0 1} {
        set y [res $r l${st}_y]
        if {$y > 0.1 * $V && $y < 0.9 * $V} { error "bench output at A=$st = $y V is not within 10% of a rail" }
        set yv($st) [expr {$y > 0.5 * $V}]
    }
    set sense [expr {$yv(1) > $yv(0) ? "positive_unate" : ($yv(1) < $yv(0) ? "negative_unate" : "none")}]
    same $corner "timing_sense A -> Y" [lindex $arcs 0 2] $sense
    if {![dict exists $C function Y]} { error "no function on pin Y" }
    set f [dict get $C function Y]
    foreach a {0 1} { same $corner "function at A=$a" [feval $f $a] $yv($a) }
}

proc indep::gad_gr {L r corner} {
    variable problems
    set V [res $r volt]
    if {![dict exists $L cells gad_gr]} { error "no cell gad_gr in the Liberty" }
    set C [dict get $L cells gad_gr]
    same $corner "signal pins of gad_gr" [dict keys [dict get $C pins]] {}
    foreach {p t} {VGND primary_ground VVDD primary_power VDD nwell} {
        if {![dict exists $C pg $p]} { lappend problems "$corner gad_gr: no pg_pin $p"; continue }
        same $corner "pg_type of $p" [dict get $C pg $p] $t
    }
    same $corner "pg_pins of gad_gr" [lsort [dict keys [dict get $C pg]]] [lsort {VGND VVDD VDD}]
    near $corner "VDD rail through 1 TOhm" [res $r r_vdd] $V 0 0.001
    near $corner "VVDD rail through 1 TOhm" [res $r r_vvdd] 0.0 0 0.001
    near $corner "VGND rail through 1 TOhm" [res $r r_vgnd] 0.0 0 0.001
}

# indep::result text cell -> dict of the bench's result (volt, temp, corner and measurements)
proc indep::result {cell restext} {
    set r [dict create]
    set lines [split [string trim $restext] \n]
    if {![regexp {^indep (\S+) (\S+) volt (\S+) temp (\S+)$} [lindex $lines 0] -> c corner V T]} {
        error "result's first line is not 'indep CELL CORNER volt V temp T'"
    }
    if {$c ne $cell} { error "result is for $c, not $cell" }
    dict set r corner $corner
    dict set r volt $V
    dict set r temp $T
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([a-z][a-z0-9_]*) (\S+)$} $line -> n v] || ![string is double -strict $v]} {
            error "unparsed result line '$line'"
        }
        if {[dict exists $r $n]} { error "result line $n given twice" }
        dict set r $n $v
    }
    return $r
}

# indep::check cell L restext -> list of problems (L from indep::readlib)
proc indep::check {cell L restext} {
    variable problems; variable thresholds
    set r [result $cell $restext]
    set corner [dict get $r corner]
    set lv [attr $L nom_voltage]; set lt [attr $L nom_temperature]
    if {abs($lv - [dict get $r volt]) > 1e-9 || abs($lt - [dict get $r temp]) > 1e-9} {
        error "Liberty is for $lv V $lt C, the bench ran $corner at [dict get $r volt] V [dict get $r temp] C"
    }
    dict for {a want} $thresholds {
        if {[attr $L $a] != $want} { error "the Liberty's $a is [attr $L $a], the bench measures at $want" }
    }
    if {[info procs ::indep::$cell] eq ""} { error "no independent comparison written for $cell" }
    ::indep::$cell $L $r $corner
    return $problems
}

proc indep::reset {} {
    variable problems {}; variable listed {}; variable checked 0; variable detail {}
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
        puts "indep\t-\tfail\tusage: compare.tcl CELL LIBERTY RESULT \[LIBERTY RESULT ...\]"; exit 2
    }
    set cell [lindex $argv 0]
    if {[catch {
        foreach {lib res} [lrange $argv 1 end] {
            foreach f [list $lib $res] { if {![file exists $f]} { error "missing $f" } }
            set h [open $res]; set rt [read $h]; close $h
            if {[catch {indep::check $cell [indep::readlib $lib] $rt} e]} { error "[file tail $lib] / [file tail $res]: $e" }
        }
    } err]} {
        puts "indep\t$cell\tfail\tcannot run: $err"
        exit 2
    }
    set note "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."
    if {[llength $indep::problems]} {
        puts "indep\t$cell\tfail\t[join $indep::problems {; }]"
        puts $note
        puts [join $indep::detail \n]
        exit 1
    }
    if {$indep::checked == 0} { puts "indep\t$cell\tfail\tnothing compared"; exit 1 }
    set tail ""
    if {[llength $indep::listed]} { set tail "; [llength $indep::listed] listed miss(es), not met (UNMET.md): [join $indep::listed {; }]" }
    puts "indep\t$cell\tpass\t[expr {$indep::checked - [llength $indep::listed]}] of $indep::checked figures agree with the independent bench$tail"
    puts $note
    puts [join $indep::detail \n]
}
