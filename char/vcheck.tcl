#!/usr/bin/env tclsh
# Verilog view check (Gaddra specification §7.6, §9.4): the committed
# Verilog model equals what char/verilog.tcl writes from the committed tt
# Liberty, so its specify delays are that Liberty's figures.
#   tclsh char/vcheck.tcl COMMITTED.v TT.lib WORKDIR
# Prints "verilog<TAB>FILE<TAB>pass|fail<TAB>reason".
set here [file dirname [file normalize [info script]]]
if {[llength $argv] != 3} { puts "verilog\t-\tfail\tusage: vcheck.tcl COMMITTED.v TT.lib WORKDIR"; exit 2 }
lassign $argv committed lib work
foreach f [list $committed $lib] {
    if {![file exists $f]} { puts "verilog\t[file tail $committed]\tfail\tcannot run: missing $f"; exit 2 }
}
file mkdir $work
set regen [file join $work [file tail $committed]]
if {[catch {exec [info nameofexecutable] [file join $here verilog.tcl] $lib $regen} out]} {
    puts "verilog\t[file tail $committed]\tfail\tcannot regenerate: $out"; exit 2
}
set h [open $committed]; set a [split [read $h] \n]; close $h
set h [open $regen]; set b [split [read $h] \n]; close $h
for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
    if {[lindex $a $i] ne [lindex $b $i]} {
        puts "verilog\t[file tail $committed]\tfail\tline [expr {$i + 1}] differs from the model written from [file tail $lib]: '[lindex $a $i]' against '[lindex $b $i]'"
        puts "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."
        exit 1
    }
}
puts "verilog\t[file tail $committed]\tpass\tequal to char/verilog.tcl's model from [file tail $lib] ([llength $a] lines)"
puts "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."
