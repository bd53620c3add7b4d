# OpenSTA's report_power on the routed block at one corner (Gaddra
# specification §9.6, §10): the corner's Liberty file, the routed
# netlist, the block SDC, the corner's parasitics (block/rcx.tcl) and a
# fixed input activity from block/config.tcl (power_activity toggles per
# vclk period and duty power_duty on every input, by set_power_activity
# -input; OpenSTA propagates it through the cells' functions).
#   sta -no_init -exit block/power_report.tcl > report_power_CORNER.rpt 2>&1
# Environment (set by block/block.mk): BLK_CORNER, BLK_LIB, BLK_NETLIST,
# BLK_TOP, BLK_SDC, BLK_SPEF.
# Everything goes to stdout, OpenSTA's own messages included, so that the
# one file holds the whole run; block/block.mk adds an "exit<TAB>N" line
# and block/power_report_verdict.tcl judges the file.  This is not the
# power-grid check (block/power_check.tcl).
source [file join [file dirname [file normalize [info script]]] config.tcl]

foreach v {BLK_CORNER BLK_LIB BLK_NETLIST BLK_TOP BLK_SDC BLK_SPEF} {
    if {![info exists env($v)] || $env($v) eq ""} { puts "Error: power_report.tcl: set $v"; exit 2 }
}
foreach v {BLK_LIB BLK_NETLIST BLK_SDC BLK_SPEF} { blk::need_file $env($v) }
set spef $env(BLK_SPEF)
blk::need_file $spef.rules
set f [open $spef.rules]; set rules [string trim [read $f]]; close $f

puts "corner\t$env(BLK_CORNER)"
puts "liberty\t[file normalize $env(BLK_LIB)]"
puts "netlist\t[file normalize $env(BLK_NETLIST)]"
puts "sdc\t[file normalize $env(BLK_SDC)]"
puts "spef\t[file normalize $spef]"
puts "rc_rules\t$rules"
read_liberty $env(BLK_LIB)
read_verilog $env(BLK_NETLIST)
link_design $env(BLK_TOP)
read_sdc $env(BLK_SDC)
read_spef $spef
report_parasitic_annotation
set act [blk::C power_activity]
set duty [blk::C power_duty]
set_power_activity -input -activity $act -duty $duty
set clocks [lmap c [all_clocks] {format "%s %s ns" [get_name $c] [get_property $c period]}]
puts "activity\t$act per clock period ([join $clocks {, }]), duty $duty, on every input"
report_power -digits 6
puts "end\t$env(BLK_CORNER)"
