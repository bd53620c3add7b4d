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
# and variable_2, each timing group is told from another of the same
# related_pin by its timing_sense, each internal_power group by its when.
# The result's corner must match the Liberty's nom_voltage and
# nom_temperature, and the Liberty's thresholds the bench's (50% delay,
# 20%-80% transition, slew_derate_from_library 1).
#
# Nothing here names a cell: what is judged is what the cell's deck
# declared ("@" lines of the result, from the deck's "*@" lines, see
# run.tcl), against the Liberty's cell of that name:
#   pins                     the Liberty's input pins are the deck's "cap"
#                            pins, its output pins the outputs of its arcs
#   pg_pins                  VGND primary_ground, VVDD primary_power, VDD
#                            nwell (§7.5, written here)
#   timing groups            one per declared arc (related_pin, output,
#     timing_sense), and the set of senses of each related_pin and output
#     equal to what the bench's settled outputs show (the states with the
#     arc's other inputs at its levels and the related pin at 0 and at 1)
#   cell_rise, cell_fall     at the deck's points (three or more, two of
#     them off the diagonal and mirror images of each other; checked here
#     against the Liberty's own indices): within 5% or 2 ps, whichever is
#     larger (§9.4), and of the same sign (negative or not)
#   rise_transition, fall_transition
#                            within 10% or 2 ps, whichever is larger (§9.4)
#   rise_power, fall_power   within 10% (§9.4): per internal_power group
#     (related_pin, output, when), the worst (greatest) over the declared
#     arcs of that related_pin and output whose levels satisfy its when
#     (all of them when it has none) of the energy the cell's VVDD and VDD
#     gave over the edge that moves the output that way, less the energy its
#     load capacitor took (output rising) or gave back (output falling) over
#     that edge, both measured as integrals of v*i.  For a linear load
#     swinging rail to rail that is 0.5*C*VDD^2 on each edge: the
#     convention the Liberty states in its header ("switching energy
#     0.5*C*V^2 per edge is not in it")
#   pin capacitance          within 10% (§9.4): the worst (greatest) over
#     the pin's copies (the other inputs at the levels the deck gives) of
#     the mean over the rising and falling step of area(v_source - v_pin) /
#     (R * VDD) through the bench's resistor (see char/indep/gad_inv_x1.sp)
#   leakage per state        within 10% (§9.4): each leakage_power's when
#     met by exactly one declared state and each state by exactly one when;
#     VDD times the settled supply current of a power-up transient; and
#     cell_leakage_power against the mean of the states
#   function                 each output's function equal, at each state,
#     to the bench's settled output
#   rails (a tap cell)       each declared rail within 1 mV of its own
#     source through 1 TOhm: no path between the rails
# A figure listed in indep::misses (points.tcl) is judged and printed, and
# a miss of its bound is named in the verdict as a listed miss instead of
# failing it; tests/test_char.tcl holds each as a gadtest::miss.
set here [file dirname [file normalize [info script]]]
source [file join $here points.tcl]

namespace eval indep {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable problems {}
    variable listed {}
    variable checked 0
    variable detail {}
    # §7.5: the pg_pins of every cell, written here from the specification
    variable pg_types {VGND primary_ground VVDD primary_power VDD nwell}
    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
    variable power_tables {rise_power fall_power}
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
# parcs {{REL OUT WHEN} ...}, points {"REL OUT KEY TABLE" {{SLEW LOAD VALUE} ...}}
# (KEY: the timing_sense of a timing table, the when of an internal_power
# one, "-" for none)
proc indep::parse {text} {
    set L [dict create name "" attrs {} cells {}]
    if {[string trim $text] eq ""} { error "the reader gave no library" }
    set n 0
    foreach line [split [string trimright $text \n] \n] {
        incr n
        set f [split $line \t]
        set args [lrange $f 1 end]
        set k [lindex $f 0]
        set nf {library 1 attr 2 cell 1 cattr 3 leakage 3 pg_pin 3 pin 4 function 3 arc 5 parc 4 point 8}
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
                lassign $args c rel out key tbl s l v
                foreach x [list $s $l $v] { if {![string is double -strict $x]} { error "reader line $n: '$x' is not a number" } }
                set key [list $rel $out $key $tbl]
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
        lassign [point $nm] s l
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

# indep::point name -> {slew load} of a point of points.tcl
proc indep::point {name} {
    variable points
    set i [lsearch -exact $points $name]
    if {$i < 0 || $i % 3} { error "no point $name in points.tcl" }
    return [lrange $points [expr {$i + 1}] [expr {$i + 2}]]
}

# ---------------------------------------------------------------- judging
# indep::bound ref rel abs -- the larger of rel*|ref| and abs
proc indep::bound {ref rel abs} {
    set b [expr {$rel * abs($ref)}]
    if {$abs > $b} { set b $abs }
    return $b
}

# indep::worst values -> the greatest of the values (an energy's worst),
# whatever their order
proc indep::worst {vals} {
    if {![llength $vals]} { error "no value to take the worst of" }
    return [lindex [lsort -real $vals] end]
}

# indep::listed cell corner arc table point -> the reason if that figure is a listed miss
proc indep::listed {cell corner arc tbl pt} {
    variable misses
    foreach {c k a t p why} $misses {
        if {$c eq $cell && $k eq $corner && $a eq $arc && $t eq $tbl && $p eq $pt} { return $why }
    }
    return ""
}

# indep::near corner what lib ind rel abs ?{cell arc table point}? -- a
# problem unless |lib-ind| <= bound(ind); a listed miss goes to
# indep::listed instead
proc indep::near {corner what lib ind rel abs {key {}}} {
    variable problems; variable checked; variable detail; variable listed
    incr checked
    set b [bound $ind $rel $abs]
    set pct [expr {$ind != 0 ? [format %+.2f%% [expr {100.0 * ($lib - $ind) / abs($ind)}]] : "-"}]
    set why [expr {[llength $key] == 4 ? [listed [lindex $key 0] $corner {*}[lrange $key 1 end]] : ""}]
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

# indep::feval expr levels -> the value (0/1) of a Liberty function or when
# (names, ! & * | + ^ and parentheses) at the levels {PIN 0|1 ...}; a name
# without a level fails
proc indep::feval {f levels} {
    set e ""
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&*|+^()]|\s+|.} $f] {
        if {[regexp {^[A-Za-z_]} $tok]} {
            if {![dict exists $levels $tok]} { error "'$f': no level for $tok" }
            append e [dict get $levels $tok]
        } elseif {[regexp {^\s+$} $tok]} {
            append e " "
        } elseif {$tok in {! ^ ( )}} {
            append e $tok
        } elseif {$tok in {& *}} {
            append e " && "
        } elseif {$tok in {| +}} {
            append e " || "
        } else {
            error "'$f': '$tok' is not an operator read here"
        }
    }
    if {[string trim $e] eq ""} { error "empty function" }
    return [expr "($e) ? 1 : 0"]
}

# indep::levels words -> dict PIN -> 0|1 of the PIN=V words of a directive
proc indep::levels {words} {
    set d [dict create]
    foreach w $words {
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*)=([01])$} $w -> p v]} { error "'$w' is not PIN=0 or PIN=1" }
        dict set d $p $v
    }
    return $d
}

# indep::copy arc pt orise -> the name of the copy whose output rises
# (orise 1) or falls (0) on the arc at the point
proc indep::copy {arc pt orise} {
    set pos [expr {[lindex $arc 2] eq "positive_unate"}]
    set e [expr {($orise == $pos) ? "r" : "f"}]
    return [arc_id $arc]_[string tolower $pt]_$e
}

# indep::bench_figure r arc tbl pt -> the bench's figure of one table of
# one declared arc at one point, in SI units
proc indep::bench_figure {r arc tbl pt} {
    switch -- $tbl {
        cell_rise       { return [res $r [copy $arc $pt 1]_delay] }
        cell_fall       { return [res $r [copy $arc $pt 0]_delay] }
        rise_transition { return [res $r [copy $arc $pt 1]_tran] }
        fall_transition { return [res $r [copy $arc $pt 0]_tran] }
        rise_power      { set n [copy $arc $pt 1] }
        fall_power      { set n [copy $arc $pt 0] }
        default         { error "no bench figure for $tbl" }
    }
    # energy the supplies gave (ngspice's integral is negative when a
    # source delivers) less the energy that went into or came out of the load
    return [expr {-[res $r ${n}_esup] - abs([res $r ${n}_eload])}]
}

# indep::decls r kind -> the result's declarations of one kind (lists, kind dropped)
proc indep::decls {r kind} {
    return [lmap d [lsearch -all -inline -index 0 [dict get $r decls] $kind] {lrange $d 1 end}]
}

# indep::state_of r levels -> the declared state with exactly these levels, or ""
proc indep::state_of {r levels} {
    foreach s [decls $r state] {
        set l [levels [lrange $s 1 end]]
        set ok 1
        dict for {p v} $levels { if {![dict exists $l $p] || [dict get $l $p] != $v} { set ok 0 } }
        if {$ok} { return [lindex $s 0] }
    }
    return ""
}

# indep::judge cell L r corner -- every figure the cell's deck declared
# indep::table_points C KEY NAME PTS SUFFIX -> one {pt slew load lib what}
# per point of PTS: the Liberty table KEY of cell C (NAME in the error when
# it is missing), its mirror pairs checked, and its value at each point
proc indep::table_points {C key name pts suffix} {
    if {![dict exists $C points $key]} { error "no $name" }
    set lp [dict get $C points $key]
    mirror_check $lp $pts
    set out {}
    set tbl [lindex $key end]
    foreach pt $pts {
        lassign [point $pt] s c
        lappend out [list $pt $s $c [lookup $lp $s $c] "$tbl at $pt ($s ns, $c pF)$suffix"]
    }
    return $out
}

proc indep::judge {cell L r corner} {
    variable pg_types; variable delay_tables; variable power_tables
    set V [res $r volt]
    if {![dict exists $L cells $cell]} { error "no cell $cell in the Liberty" }
    set C [dict get $L cells $cell]
    set u [units $L]
    set arcs [decls $r arc]
    set states [decls $r state]
    set caps [decls $r cap]
    set pts [lindex [decls $r points] 0]
    set multi [expr {[llength $arcs] > 1}]
    # ---- pins
    set ins {}; set outs {}
    dict for {p v} [dict get $C pins] {
        switch -- [lindex $v 0] {
            input { lappend ins $p }
            output { lappend outs $p }
            default { error "pin $p: direction [lindex $v 0] not read here" }
        }
    }
    same $corner "input pins" [lsort $ins] [lsort -unique [lmap c $caps {lindex $c 0}]]
    same $corner "output pins" [lsort $outs] [lsort -unique [lmap a $arcs {lindex $a 1}]]
    dict for {p t} $pg_types {
        if {![dict exists $C pg $p]} { same $corner "pg_pin $p" "none" $t; continue }
        same $corner "pg_type of $p" [dict get $C pg $p] $t
    }
    same $corner "pg_pins" [lsort [dict keys [dict get $C pg]]] [lsort [dict keys $pg_types]]
    # ---- rails
    foreach rl [decls $r rail] {
        lassign $rl p v
        near $corner "$p rail through 1 TOhm" [res $r r_[string tolower $p]] [expr {$v eq "supply" ? $V : 0.0}] 0 0.001
    }
    # ---- the states: settled, Kirchhoff, outputs at a rail
    set leak [dict create]
    set yv [dict create]
    foreach s $states {
        set st [lindex $s 0]
        set lv [levels [lrange $s 1 end]]
        if {[lsort [dict keys $lv]] ne [lsort $ins]} { error "state $st gives levels of [lsort [dict keys $lv]], not of the inputs [lsort $ins]" }
        set ia [expr {[res $r ${st}_vvdd_a] + [res $r ${st}_vdd_a]}]
        set ib [expr {[res $r ${st}_vvdd_b] + [res $r ${st}_vdd_b]}]
        if {abs($ia - $ib) > 0.01 * abs($ib)} { error "bench leakage in state $st not settled: $ia A, then $ib A" }
        set sum [expr {$ib + [res $r ${st}_vgnd_b] + [res $r ${st}_vin_b]}]
        set big [lindex [lsort -real [lmap x [list $ib [res $r ${st}_vgnd_b] [res $r ${st}_vin_b]] {expr {abs($x)}}]] end]
        if {abs($sum) > 0.01 * $big} { error "bench leakage in state $st: the sources' currents do not add to zero ($sum A)" }
        dict set leak $st [expr {-$V * $ib / [dict get $u power]}]
        foreach o $outs {
            set y [res $r ${st}_[string tolower $o]]
            if {$y > 0.1 * $V && $y < 0.9 * $V} { error "bench output $o in state $st = $y V is not within 10% of a rail" }
            dict set yv $st $o [expr {$y > 0.5 * $V}]
        }
    }
    # ---- leakage per state
    if {[llength $states]} {
        set seen [dict create]
        foreach l [dict get $C leak] {
            lassign $l when val
            if {$when eq "-"} { error "leakage_power with no when" }
            set hit {}
            foreach s $states {
                if {[feval $when [levels [lrange $s 1 end]]]} { lappend hit [lindex $s 0] }
            }
            if {[llength $hit] != 1} { error "leakage_power when $when meets [llength $hit] of the bench's states ([join $hit ,]), not one" }
            set st [lindex $hit 0]
            if {[dict exists $seen $st]} { error "leakage_power when $when and when [dict get $seen $st] meet the same state $st" }
            dict set seen $st $when
            near $corner "leakage_power when $when" $val [dict get $leak $st] 0.10 0
        }
        foreach s $states {
            if {![dict exists $seen [lindex $s 0]]} { error "no leakage_power for the bench's state [lindex $s 0] ([lrange $s 1 end])" }
        }
        if {![dict exists $C attrs cell_leakage_power]} { error "no cell_leakage_power" }
        set mean [expr {[tcl::mathop::+ {*}[dict values $leak]] / double([dict size $leak])}]
        near $corner "cell_leakage_power (mean of the states)" [dict get $C attrs cell_leakage_power] $mean 0.10 0
        # ---- function at each state
        foreach o $outs {
            if {![dict exists $C function $o]} { error "no function on pin $o" }
            set f [dict get $C function $o]
            foreach s $states {
                set lv [levels [lrange $s 1 end]]
                set at [join [lmap p [lsort [dict keys $lv]] {string cat $p = [dict get $lv $p]}] " "]
                same $corner "function [expr {[llength $outs] > 1 ? "of $o " : ""}]at $at" [feval $f $lv] [dict get $yv [lindex $s 0] $o]
            }
        }
    }
    # ---- timing senses: the Liberty's groups of each related pin and
    # output against the settled outputs of the arcs' states
    set bsense [dict create]
    foreach a $arcs {
        lassign $a rel out sense
        set side [levels [lrange $a 3 end]]
        set s0 [state_of $r [dict merge $side [list $rel 0]]]
        set s1 [state_of $r [dict merge $side [list $rel 1]]]
        if {$s0 eq "" || $s1 eq ""} { error "arc $a: no declared state with $rel at 0 and at 1 and [lrange $a 3 end]" }
        set y0 [dict get $yv $s0 $out]; set y1 [dict get $yv $s1 $out]
        set got [expr {$y1 > $y0 ? "positive_unate" : ($y1 < $y0 ? "negative_unate" : "none")}]
        if {$got ne $sense} { error "the deck's arc $a: its states $s0 and $s1 show $got" }
        dict lappend bsense [list $rel $out] $sense
    }
    set lsense [dict create]
    foreach g [dict get $C arcs] {
        lassign $g rel out sense type
        if {[dict exists $lsense [list $rel $out]] && $sense in [dict get $lsense [list $rel $out]]} { error "two timing groups $rel -> $out $sense" }
        dict lappend lsense [list $rel $out] $sense
    }
    foreach k [lsort -unique [concat [dict keys $bsense] [dict keys $lsense]]] {
        set lb [expr {[dict exists $lsense $k] ? [lsort [dict get $lsense $k]] : "none"}]
        set bb [expr {[dict exists $bsense $k] ? [lsort [dict get $bsense $k]] : "none"}]
        same $corner "timing_sense [lindex $k 0] -> [lindex $k 1]" $lb $bb
    }
    # ---- each copy's input edge as the bench made it: within 1% of its
    # point, the output settled at its rails at the window's ends
    foreach a $arcs {
        foreach pt $pts {
            lassign [point $pt] s c
            foreach orise {1 0} {
                set n [copy $a $pt $orise]
                set got [res $r ${n}_in]
                if {abs($got - $s * 1e-9) > 0.01 * $s * 1e-9} { error "bench input edge ${n}_in = $got s, not within 1% of $s ns" }
                set rail [expr {$orise ? $V : 0.0}]
                foreach k {ystart yend} want [list [expr {$V - $rail}] $rail] {
                    if {abs([res $r ${n}_$k] - $want) > 0.01 * $V} { error "bench output ${n}_$k = [res $r ${n}_$k] V, not settled at $want V" }
                }
                if {[dict exists $r ${n}_cd] && [res $r ${n}_cd] <= 0} { error "bench driver load ${n}_cd = [res $r ${n}_cd] F is not positive" }
            }
        }
    }
    # ---- the delay and transition tables of each arc
    foreach a $arcs {
        lassign $a rel out sense
        if {![dict exists $lsense [list $rel $out]] || $sense ni [dict get $lsense [list $rel $out]]} continue
        set an [expr {$multi ? "$rel->$out $sense" : ""}]
        foreach tbl $delay_tables {
            foreach tp [table_points $C [list $rel $out $sense $tbl] "$tbl table $rel -> $out $sense" $pts [expr {$multi ? " of $an" : ""}]] {
                lassign $tp pt s c lib what
                set ind [expr {[bench_figure $r $a $tbl $pt] / [dict get $u time]}]
                set rl [expr {[string match cell_* $tbl] ? 0.05 : 0.10}]
                near $corner $what $lib $ind $rl [expr {2e-12 / [dict get $u time]}] [list $cell $an $tbl $pt]
                if {[string match cell_* $tbl]} {
                    # a delay may be negative (slow input, light load): the sign must agree
                    same $corner "sign of $tbl at $pt[expr {$multi ? " of $an" : ""}]" [expr {$lib < 0 ? "negative" : "not negative"}] [expr {$ind < 0 ? "negative" : "not negative"}]
                }
            }
        }
    }
    # ---- the internal_power groups: each (related pin, output, when) once;
    # each arc's related pin and output has one
    set pseen {}
    foreach g [dict get $C parcs] {
        if {$g in $pseen} { error "two internal_power groups [lindex $g 0] -> [lindex $g 1] with when '[lindex $g 2]': no reader can tell them apart" }
        lappend pseen $g
    }
    foreach k [lsort -unique [lmap a $arcs {lrange $a 0 1}]] {
        if {![llength [lsearch -all -inline -glob $pseen "[lindex $k 0] [lindex $k 1] *"]]} {
            same $corner "internal_power [lindex $k 0] -> [lindex $k 1]" none present
        }
    }
    foreach g $pseen {
        lassign $g rel out when
        set cover {}
        foreach a $arcs {
            if {[lindex $a 0] ne $rel || [lindex $a 1] ne $out} continue
            if {$when ne "-"} {
                # a when names the other inputs' levels; the related pin's own
                # level may appear in it at either value
                set lv [levels [lrange $a 3 end]]
                if {![feval $when [dict merge $lv [list $rel 0]]] && ![feval $when [dict merge $lv [list $rel 1]]]} continue
            }
            lappend cover $a
        }
        if {![llength $cover]} { error "internal_power $rel -> $out when '$when': no arc of the bench's deck under it" }
        set an [expr {$multi ? "$rel->$out[expr {$when ne "-" ? " when $when" : ""}]" : ""}]
        foreach tbl $power_tables {
            foreach tp [table_points $C [list $rel $out $when $tbl] "$tbl table $rel -> $out when '$when'" $pts [expr {$multi ? " of $an" : ""}]] {
                lassign $tp pt s c lib what
                set ind [expr {[worst [lmap a $cover {bench_figure $r $a $tbl $pt}]] / [dict get $u energy]}]
                near $corner $what $lib $ind 0.10 0 [list $cell $an $tbl $pt]
            }
        }
    }
    # ---- input capacitance: per pin the worst (greatest) over its copies
    # (the other inputs at each level the deck gives) of the mean of the
    # rising and the falling step
    if {[llength $caps]} {
        set R [res $r cap_r]
        set cw [dict create]
        foreach cp $caps {
            set p [lindex $cp 0]
            set tag [cap_tag $cp]
            foreach k [list cap_${tag}_end1 cap_${tag}_end2] want [list $V 0.0] {
                if {abs([res $r $k] - $want) > 0.001 * $V} { error "bench pin voltage $k = [res $r $k] V, not settled at $want V" }
            }
            set cr [expr {abs([res $r cap_${tag}_area_rise]) / ($R * $V)}]
            set cf [expr {abs([res $r cap_${tag}_area_fall]) / ($R * $V)}]
            dict lappend cw $p [expr {($cr + $cf) / 2.0 / [dict get $u cap]}]
        }
        dict for {p vals} $cw {
            if {![dict exists $C pins $p] || [lindex [dict get $C pins $p] 0] ne "input"} { error "no input pin $p" }
            near $corner "pin $p capacitance" [lindex [dict get $C pins $p] 1] [worst $vals] 0.10 0
        }
    }
}

# indep::cap_tag {PIN PIN=V ...} -> the name part of a capacitance copy's
# measurements: the pin, then each other input and its level, in lower
# case ("a" for "cap A", "a_b0" for "cap A B=0")
proc indep::cap_tag {cp} {
    set t [string tolower [lindex $cp 0]]
    foreach w [lrange $cp 1 end] { append t _[string tolower [string map {= ""} $w]] }
    return $t
}

# indep::result text cell -> dict of the bench's result (volt, temp, corner,
# decls: the deck's declarations, and the measurements)
proc indep::result {cell restext} {
    set r [dict create decls {}]
    set lines [split [string trim $restext] \n]
    if {![regexp {^indep (\S+) (\S+) volt (\S+) temp (\S+)$} [lindex $lines 0] -> c corner V T]} {
        error "result's first line is not 'indep CELL CORNER volt V temp T'"
    }
    if {$c ne $cell} { error "result is for $c, not $cell" }
    dict set r corner $corner
    dict set r volt $V
    dict set r temp $T
    foreach line [lrange $lines 1 end] {
        if {[string match "@ *" $line]} {
            set d [string range $line 2 end]
            if {[catch {llength $d}] || [lindex $d 0] ni {ports points arc state cap rail}} { error "unparsed result line '$line'" }
            dict lappend r decls $d
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*) (\S+)$} $line -> n v] || ![string is double -strict $v]} {
            error "unparsed result line '$line'"
        }
        if {$n in {decls corner volt temp}} { error "result line $n is a reserved name" }
        if {[dict exists $r $n]} { error "result line $n given twice" }
        dict set r $n $v
    }
    if {![llength [dict get $r decls]]} { error "the result holds no declaration of the deck ('@' line)" }
    if {[llength [decls $r arc]] && [llength [decls $r points]] != 1} { error "the result has arcs and not one points line" }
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
    judge $cell $L $r $corner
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
