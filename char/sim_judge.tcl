#!/usr/bin/env tclsh
# Verdict of the §9.3 cell simulation (Gaddra specification §9.3).
#   tclsh char/sim_judge.tcl CELL RESULT...      (one sim_<corner>.res per corner)
# Logic cells: for every vector and output, Icarus's bit must be 0 or 1, the
# same in the model's two forms (with and without USE_POWER_PINS), and
# the ngspice voltage must lie within 10% of that bit's rail
# (<= 0.1 V for 0, >= 0.9 V for 1, V the corner voltage); every vector of
# the cell must be there.  Tap cells: no device, and every source current
# of both DC states within 1 pA.  A missing file, an unparsed line or a
# missing item fails.  Prints "sim<TAB>CELL<TAB>pass|fail<TAB>reason".
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

set sim_rail_frac 0.10    ;# §9.3: outputs within 10% of the rails
set sim_tap_leak 1e-12    ;# A: the tap test's bound on each source current

# sim_judge cell text -> list of problems (empty: pass)
proc sim_judge {cell text} {
    global sim_rail_frac sim_tap_leak
    set info [char::cellinfo $cell]
    set kind [dict get $info kind]
    set problems {}
    set lines [split [string trim $text] \n]
    if {![regexp {^sim (\S+) (\S+) volt (\S+)$} [lindex $lines 0] -> c corner V] || $c ne $cell
        || ![string is double -strict $V] || $V <= 0} {
        return [list "first line is not 'sim $cell CORNER volt V': [lindex $lines 0]"]
    }
    set seen {}
    set ndevices {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^vector (\d+) (\S+) (\S+) spice (\S+) verilog (\S+) nopower (\S+)$} $line -> k vec out sv vb vn]} {
            if {$kind ne "logic"} { lappend problems "$corner: vector line in a tap cell's results"; continue }
            if {![string is double -strict $sv]} { lappend problems "$corner vector $k: spice '$sv'"; continue }
            lappend seen $k.$out
            if {$vb ni {0 1}} { lappend problems "$corner vector $k ($vec) $out: Verilog model gives '$vb'"; continue }
            if {$vn ne $vb} { lappend problems "$corner vector $k ($vec) $out: Verilog model without power pins gives '$vn', with them '$vb'"; continue }
            if {$vb == 1 && $sv < (1.0 - $sim_rail_frac) * $V} {
                lappend problems "$corner vector $k ($vec) $out: model 1, ngspice $sv V < [expr {(1.0 - $sim_rail_frac) * $V}] V"
            }
            if {$vb == 0 && $sv > $sim_rail_frac * $V} {
                lappend problems "$corner vector $k ($vec) $out: model 0, ngspice $sv V > [expr {$sim_rail_frac * $V}] V"
            }
        } elseif {[regexp {^devices (\d+)$} $line -> n]} {
            set ndevices $n
        } elseif {[regexp {^dc (awake|sleep) (VGND|VVDD|VDD) (\S+)$} $line -> st src i]} {
            if {$kind ne "tap"} { lappend problems "$corner: DC line in a logic cell's results"; continue }
            if {![string is double -strict $i]} { lappend problems "$corner $st $src: current '$i'"; continue }
            lappend seen $st.$src
            if {abs($i) > $sim_tap_leak} { lappend problems "$corner $st: $src carries $i A (bound $sim_tap_leak A)" }
        } else {
            lappend problems "$corner: unparsed line '$line'"
        }
    }
    if {$kind eq "logic"} {
        set nv [expr {(1 << [llength [dict get $info inputs]]) + 1}]
        for {set k 0} {$k < $nv} {incr k} {
            foreach out [dict get $info outputs] {
                if {"$k.$out" ni $seen} { lappend problems "$corner: no result for vector $k output $out" }
            }
        }
    } else {
        if {$ndevices eq ""} { lappend problems "$corner: no device count" } elseif {$ndevices != 0} {
            lappend problems "$corner: the tap cell's netlist holds $ndevices devices"
        }
        foreach st {awake sleep} { foreach src {VGND VVDD VDD} {
            if {"$st.$src" ni $seen} { lappend problems "$corner: no $st current for $src" }
        } }
    }
    return $problems
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 2} { puts "sim\t-\tfail\tusage: sim_judge.tcl CELL RESULT..."; exit 2 }
    set cell [lindex $argv 0]
    set problems {}
    if {[catch {
        char::cellinfo $cell
        foreach f [lrange $argv 1 end] {
            if {![file exists $f]} { lappend problems "missing $f"; continue }
            lappend problems {*}[sim_judge $cell [char::readfile $f]]
        }
    } err]} { lappend problems $err }
    # the report's second line (the verdict is the first)
    set note "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."
    if {[llength $problems]} {
        puts "sim\t$cell\tfail\t[join $problems {; }]"
        puts $note
        exit 1
    }
    if {[dict get [char::cellinfo $cell] kind] eq "logic"} {
        puts "sim\t$cell\tpass\t[llength [lrange $argv 1 end]] corner(s), every vector within [expr {int($sim_rail_frac*100)}]% of its rail and equal to the Verilog model with and without power pins"
    } else {
        puts "sim\t$cell\tpass\t[llength [lrange $argv 1 end]] corner(s), no device, every source within $sim_tap_leak A awake and asleep"
    }
    puts $note
}
