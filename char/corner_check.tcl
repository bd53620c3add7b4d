#!/usr/bin/env tclsh
# Corner check (Gaddra specification §6): char/corners.tcl against the §6
# table as written into tests/cases/char_corners_expected.txt, and the
# kit's RC rules file of each corner present.
#   tclsh char/corner_check.tcl EXPECTED.txt
# Prints "corners<TAB>-<TAB>pass|fail<TAB>reason".
set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]

namespace eval corner_check {}

# corner_check::parse text -> dict corner -> {section temp volt rc liberty}
proc corner_check::parse {text} {
    set d [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 6} { error "expected-corners line $n: '$line' is not 6 fields" }
        lassign $line c sec t v rc lib
        if {![string is double -strict $t] || ![string is double -strict $v]} { error "expected-corners line $n: temperature or voltage not a number" }
        dict set d $c [dict create section $sec temp $t volt $v rc $rc liberty $lib]
    }
    if {![dict size $d]} { error "no corner in the expected table" }
    return $d
}

# corner_check::problems corners expected -> list of problems (one per
# differing field, missing or extra corner)
proc corner_check::problems {corners expected} {
    set p {}
    dict for {c want} $expected {
        if {![dict exists $corners $c]} { lappend p "corner $c missing from char/corners.tcl"; continue }
        foreach f {section temp volt rc liberty} {
            set have [dict get $corners $c $f]
            set w [dict get $want $f]
            if {$f in {temp volt}} { set same [expr {[string is double -strict $have] && $have == $w}] } else { set same [expr {$have eq $w}] }
            if {!$same} { lappend p "corner $c $f: char/corners.tcl has '$have', §6 says '$w'" }
        }
    }
    foreach c [dict keys $corners] {
        if {![dict exists $expected $c]} { lappend p "corner $c is in char/corners.tcl but not in §6" }
    }
    return $p
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} { puts "corners\t-\tfail\tusage: corner_check.tcl EXPECTED.txt"; exit 2 }
    if {[catch {
        set h [open [lindex $argv 0]]; set t [read $h]; close $h
        set p [corner_check::problems $char::corners [corner_check::parse $t]]
        foreach c [dict keys $char::corners] {
            if {![file exists [char::rc_file $c]]} { lappend p "corner $c: no kit RC rules [char::rc_file $c]" }
        }
    } err]} { puts "corners\t-\tfail\tcannot run: $err"; exit 2 }
    if {[llength $p]} {
        puts "corners\t-\tfail\t[join $p {; }]"
        puts "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."
        exit 1
    }
    puts "corners\t-\tpass\t[dict size $char::corners] corners equal to §6, each with its kit RC rules file"
    puts "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."
}
