#!/usr/bin/env tclsh
# Gate of the routed block (Gaddra specification §10): reads the verdict
# file of every step, prints each line and the step times, and writes the
# block's verdict.
#   tclsh block/gate.tcl OUT.txt TIMES_DIR VERDICT.txt ...
# Each verdict file must hold exactly one line
# "<step><TAB><name><TAB>pass|fail<TAB>reason".  OUT gets the line
#   block<TAB>gad_block<TAB>pass|fail<TAB><steps that failed or could not be read>
# and, once, the statement that total-dose behaviour was not simulated
# and that no radiation or silicon results are claimed (printed too).
# Exit 0 only when every step passed.
if {[llength $argv] < 3} { puts "usage: gate.tcl OUT.txt TIMES_DIR VERDICT.txt ..."; exit 2 }
set out [lindex $argv 0]
set tdir [lindex $argv 1]
set failed {}
set steps {}
foreach file [lrange $argv 2 end] {
    if {![file exists $file]} { lappend failed "[file tail $file] missing"; continue }
    set f [open $file]; set lines [split [string trimright [read $f] \n] \n]; close $f
    if {[llength $lines] != 1 || ![regexp {^([a-z_]+)\t[^\t]+\t(pass|fail)\t} [lindex $lines 0] -> step result]} {
        lappend failed "[file tail $file] unreadable"; continue
    }
    puts [lindex $lines 0]
    lappend steps $step
    if {$result ne "pass"} { lappend failed $step }
}
set total 0.0
foreach t [lsort [glob -nocomplain -directory $tdir time_*.txt]] {
    set f [open $t]; set line [string trim [read $f]]; close $f
    if {[regexp {^(\S+)\t([0-9.]+)$} $line -> s sec]} {
        puts [format "time  %-10s %6.1f s" $s $sec]
        set total [expr {$total + $sec}]
    }
}
puts [format "time  %-10s %6.1f s" total $total]
set dose "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."
puts $dose
set o [open $out w]
if {[llength $failed]} {
    puts $o "block\tgad_block\tfail\tnot passed: [join $failed {, }]"
    puts $o $dose
    close $o
    puts "block: FAIL ([join $failed {, }])"
    exit 1
}
puts $o "block\tgad_block\tpass\tevery step passed: [join $steps {, }]"
puts $o $dose
close $o
puts "block: pass"
exit 0
