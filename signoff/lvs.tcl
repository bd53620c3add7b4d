#!/usr/bin/env tclsh
# LVS of one cell (Gaddra specification §9.2): netgen with the kit's setup,
# layout netlist (Magic, GAD_MODE=lvs) against the hand-written CDL.
#   tclsh signoff/lvs.tcl CELL LAYOUT.spice SCHEMATIC.cdl WORKDIR
# netgen matches top-level pins by name, so both netlists are also wrapped
# in one positional wrapper subcircuit: a port-order difference between
# the CDL's .SUBCKT line and the layout's ports then becomes a mismatch.
# Prints "lvs<TAB>CELL<TAB>pass|fail<TAB>reason" and exits 0 only on a
# unique match with no property errors.  A property error names the
# property, both values and netgen's delta and cutoff.  netgen compares a
# real property (W, L) relative to the mean of the two values,
# 2 |a - b| / (a + b), against the setup's tolerance (0.01 for
# sky130_fd_pr__nfet_01v8 W and L in sky130A_setup.tcl).
# WORKDIR/lvs_verdict.txt keeps the verdict with its inputs for a reader.
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

namespace eval lvs {}

# lvs::judge TEXT CELL -> list of problems in a netgen report (empty on a match)
proc lvs::judge {text cell} {
    set problems {}
    # netgen exits 0 whatever it finds: the verdict is read from the report.
    # Each compared circuit ends in "Netlists match uniquely." (or another
    # verdict) and the run in "Final result:" followed by the overall one.
    set final [regexp -inline {Final result:\s*([^\n]*)} $text]
    if {$final eq ""} { return [list "no 'Final result' line in the report"] }
    if {![string match "Circuits match uniquely*" [lindex $final 1]]} {
        lappend problems "final result: [lindex $final 1]"
    }
    # every compared circuit must say exactly "Netlists match uniquely." (a
    # W or L difference past the setup's tolerance reads "... with property
    # errors." while the final result still says the circuits match)
    foreach line [regexp -all -inline {(?n)^Netlists [^\n]*$} $text] {
        if {$line ne "Netlists match uniquely."} { lappend problems $line }
    }
    # property errors as netgen prints them, e.g.
    #  " w circuit1: 1.725   circuit2: 1.743   (delta=1.04%, cutoff=1%)"
    foreach {- key v1 v2 delta cut} [regexp -all -inline -line \
            {^\s*(\S+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=([^,]+), cutoff=([^)]+)\)} $text] {
        lappend problems "property $key: layout $v1, schematic $v2 (delta $delta, cutoff $cut)"
    }
    foreach c [list $cell gad_wrap] {
        if {[string first "Device classes $c and $c are equivalent." $text] < 0} {
            lappend problems "circuit $c not found equivalent"
        }
    }
    foreach pat {{Property errors were found} {property errors} {Netlists do not match}
                 {Cell pin lists are not equivalent} {Top level cell failed pin matching} {mismatch}} {
        if {[string first $pat $text] >= 0} { lappend problems $pat }
    }
    if {[string trim $text] eq ""} { lappend problems "empty report" }
    return [lsort -unique $problems]
}

# lvs::finish PROBLEMS PASSREASON -- write WORKDIR/lvs_verdict.txt (the
# reader's copy: verdict, reasons, inputs, and what is not claimed), then
# print the verdict line and exit: fail on any problem
proc lvs::finish {problems passreason} {
    global cell layout schem setup work report
    set result [expr {[llength $problems] ? "fail" : "pass"}]
    set reasons [expr {[llength $problems] ? $problems : [list $passreason]}]
    set f [open [file join $work lvs_verdict.txt] w]
    puts $f "LVS of $cell (Gaddra specification §9.2), written by signoff/lvs.tcl"
    puts $f "verdict: $result"
    foreach r $reasons { puts $f "  $r" }
    puts $f "layout netlist: $layout"
    puts $f "schematic: $schem"
    puts $f "netgen setup: $setup"
    puts $f "netgen report: [expr {[file exists $report] ? $report : {none (netgen was not run)}}]"
    puts $f "No radiation or silicon results are claimed; total-dose behaviour was not simulated."
    close $f
    gad::verdict lvs $cell $result [join $reasons "; "]
}

proc subckt_ports {file cell} { return [gad::subckt_ports $file $cell] }

proc write_wrapper {src cell ports out} {
    set f [open $out w]
    puts $f "* positional wrapper written by signoff/lvs.tcl"
    puts $f ".include [file normalize $src]"
    set formal {}
    for {set i 0} {$i < [llength $ports]} {incr i} { lappend formal p$i }
    puts $f ".subckt gad_wrap $formal"
    puts $f "xw $formal $cell"
    puts $f ".ends"
    close $f
}

# lvs.tcl -report CELL REPORT: judge an existing netgen report only
if {[lindex $argv 0] eq "-report" && [llength $argv] == 3} {
    lassign $argv -> cell report
    if {![file exists $report]} { gad::fail lvs "$cell: no report $report" }
    set f [open $report]; set text [read $f]; close $f
    set problems [lvs::judge $text $cell]
    if {[llength $problems]} { gad::verdict lvs $cell fail [join $problems "; "] }
    gad::verdict lvs $cell pass "report says cell and positional wrapper match uniquely"
}
if {[llength $argv] != 4} { gad::fail lvs "usage: lvs.tcl CELL LAYOUT.spice SCHEMATIC.cdl WORKDIR | lvs.tcl -report CELL REPORT" }
lassign $argv cell layout schem work
foreach f [list $layout $schem] { if {![file exists $f]} { gad::fail lvs "$cell: missing $f" } }
gad::need netgen
file mkdir $work
file delete -force [file join $work lvs_verdict.txt]
set report [file join $work lvs_report.txt]
file delete -force $report
set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
if {![file exists $setup]} { gad::fail lvs "$cell: no netgen setup $setup" }
if {[catch {
    set lp [subckt_ports $layout $cell]
    set sp [subckt_ports $schem $cell]
} err]} { gad::fail lvs "$cell: $err" }
# Magic's extraction warnings (an open hidden by a shared label name) fail LVS
if {[catch {gad::extraction_warnings $layout.feedback} msgs]} { gad::fail lvs "$cell: $msgs" }
if {[llength $msgs]} {
    lvs::finish [list "[llength $msgs] extraction warnings: [join $msgs {; }]"] {}
}
if {[llength $lp] != [llength $sp]} {
    lvs::finish [list "port count: layout [llength $lp] ($lp), schematic [llength $sp] ($sp)"] {}
}
write_wrapper $layout $cell $lp [file join $work layout_wrap.spice]
write_wrapper $schem $cell $sp [file join $work schem_wrap.spice]
set rc [catch {exec netgen -batch lvs \
    "[file join $work layout_wrap.spice] gad_wrap" \
    "[file join $work schem_wrap.spice] gad_wrap" \
    $setup $report >& [file join $work netgen.log]} err]
if {![file exists $report]} { gad::fail lvs "$cell: netgen wrote no report ($err)" }
set f [open $report]; set text [read $f]; close $f
lvs::finish [lvs::judge $text $cell] "cell and positional wrapper match uniquely, no property errors; ports $sp"
