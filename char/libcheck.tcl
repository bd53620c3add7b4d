#!/usr/bin/env tclsh
# Liberty check (Gaddra specification §9.4): every figure of the committed
# Liberty lies within 1% (or 0.5 ps, for a time) of the regenerated one.
#   tclsh char/libcheck.tcl COMMITTED.lib REGENERATED.lib
# Both files are read by char/libparse.tcl; an unparsed line, a missing or
# extra figure, a changed word or a table of another size fails.  Times
# are the values of cell_rise, cell_fall, rise_transition and
# fall_transition tables, every index_1 (input transition) and
# default_max_transition, all in ns: for them the bound is the larger of
# 1% and 0.0005 ns.  Every other number: 1% of the regenerated value.
# Prints "libcheck<TAB>FILE<TAB>pass|fail<TAB>reason" and the worst figure.
set here [file dirname [file normalize [info script]]]
source [file join $here libparse.tcl]

namespace eval libcheck {
    variable rel 0.01       ;# §9.4: 1%
    variable abs_ns 0.0005  ;# §9.4: 0.5 ps
}

# libcheck::is_time key -- is the figure a time (ns)?
proc libcheck::is_time {key} {
    if {[regexp {/(cell_rise|cell_fall|rise_transition|fall_transition)\([^/]*\)#\d+/values#\d+$} $key]} { return 1 }
    if {[regexp {/index_1#\d+$} $key]} { return 1 }
    if {[regexp {/default_max_transition#\d+$} $key]} { return 1 }
    return 0
}

# libcheck::tol ref time -- the bound for one figure: the larger of 1% of
# the regenerated value and, for a time, 0.5 ps
proc libcheck::tol {ref time} {
    variable rel; variable abs_ns
    set t [expr {$rel * abs($ref)}]
    if {$time && $abs_ns > $t} { set t $abs_ns }
    return $t
}

# libcheck::compare committed regenerated -> dict problems {..} worst {key score} n N
# score = deviation / bound (<= 1 passes); the worst is the greatest score
proc libcheck::compare {old new} {
    set problems {}
    set worst [list {} -1.0]
    set n 0
    foreach key [dict keys $new] {
        if {![dict exists $old $key]} { lappend problems "missing from the committed Liberty: $key"; continue }
    }
    foreach key [dict keys $old] {
        if {![dict exists $new $key]} { lappend problems "not in the regenerated Liberty: $key"; continue }
        lassign [dict get $old $key] ko vo
        lassign [dict get $new $key] kn vn
        if {$ko ne $kn} { lappend problems "$key: '$vo' against '$vn'"; continue }
        if {$ko ne "num"} {
            if {$vo ne $vn} { lappend problems "$key: '$vo' against regenerated '$vn'" }
            continue
        }
        if {[llength $vo] != [llength $vn]} { lappend problems "$key: [llength $vo] numbers against [llength $vn]"; continue }
        set time [is_time $key]
        set i 0
        foreach a $vo b $vn {
            incr n
            set t [tol $b $time]
            set dev [expr {abs($a - $b)}]
            set score [expr {$t > 0 ? $dev / $t : ($dev > 0 ? 1e99 : 0.0)}]
            if {$score > [lindex $worst 1]} { set worst [list "$key\[$i\] $a against $b" $score] }
            if {$dev > $t} { lappend problems "$key\[$i\]: committed $a, regenerated $b (bound $t)" }
            incr i
        }
    }
    return [dict create problems $problems worst $worst n $n]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} { puts "libcheck\t-\tfail\tusage: libcheck.tcl COMMITTED.lib REGENERATED.lib"; exit 2 }
    lassign $argv old new
    if {[catch {
        foreach f [list $old $new] { if {![file exists $f]} { error "missing $f" } }
        set h [open $old]; set to [read $h]; close $h
        set h [open $new]; set tn [read $h]; close $h
        if {[catch {set po [libparse::parse $to]} e]} { error "$old: $e" }
        if {[catch {set pn [libparse::parse $tn]} e]} { error "$new: $e" }
        set r [libcheck::compare $po $pn]
    } err]} {
        puts "libcheck\t[file tail $old]\tfail\tcannot run: $err"
        exit 2
    }
    set p [dict get $r problems]
    lassign [dict get $r worst] wk ws
    if {[llength $p]} {
        puts "libcheck\t[file tail $old]\tfail\t[llength $p] figure(s) off: [join [lrange $p 0 9] {; }]"
        puts "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."
        exit 1
    }
    if {[dict get $r n] == 0} { puts "libcheck\t[file tail $old]\tfail\tno figure compared"; puts "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."; exit 1 }
    if {$ws <= 0} {
        puts "libcheck\t[file tail $old]\tpass\t[dict get $r n] figures, every one equal to the regenerated one"
    } else {
        puts "libcheck\t[file tail $old]\tpass\t[dict get $r n] figures within 1% or 0.5 ps; worst [format %.3f $ws] of its bound: $wk"
    }
    puts "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."
}
