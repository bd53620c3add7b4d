# Static timing of the routed block at one corner (Gaddra specification
# §8, §10): OpenSTA reads the corner's Liberty file, the routed netlist,
# the block SDC and the corner's parasitics (block/rcx.tcl).
#   sta -no_init -exit block/sta.tcl   (environment from block/block.mk)
# Environment: BLK_CORNER, BLK_LIB, BLK_NETLIST, BLK_TOP, BLK_SDC,
# BLK_SPEF (optional: without it, no parasitics are read -- used by the
# tests' small netlists only; the block's make target always gives one),
# BLK_REPORT.
# The report holds OpenSTA's own text (worst slacks, check types, the
# worst paths) between "corner" and "end" lines, and one
# "counted_fanout<TAB>PIN<TAB>N" line per driving pin, counted from the
# netlist, so that block/sta_verdict.tcl can tell whether OpenSTA's fanout
# figures are live (they are 0 when the Liberty gives no fanout_load).
# It also holds one "liberty_cells<TAB>N of M instances" line and one
# "no_liberty_cell<TAB>INSTANCE<TAB>CELL" line per instance whose cell the
# Liberty file lacks: OpenSTA links such an instance as a black box with a
# warning only (Warning 198, in the log) and times no arc through it.

foreach v {BLK_CORNER BLK_LIB BLK_NETLIST BLK_TOP BLK_SDC BLK_REPORT} {
    if {![info exists env($v)] || $env($v) eq ""} { puts stderr "sta.tcl: set $v"; exit 2 }
}
foreach v {BLK_LIB BLK_NETLIST BLK_SDC} {
    if {![file exists $env($v)]} { puts stderr "sta.tcl: missing $env($v)"; exit 2 }
}
set spef ""
if {[info exists env(BLK_SPEF)] && $env(BLK_SPEF) ne ""} {
    set spef $env(BLK_SPEF)
    if {![file exists $spef]} { puts stderr "sta.tcl: missing $spef"; exit 2 }
}
set rpt $env(BLK_REPORT)
file delete -force $rpt

read_liberty $env(BLK_LIB)
read_verilog $env(BLK_NETLIST)
link_design $env(BLK_TOP)
read_sdc $env(BLK_SDC)
if {$spef ne ""} { read_spef $spef }

proc out {text} {
    global rpt
    set f [open $rpt a]; puts $f $text; close $f
}
out "corner\t$env(BLK_CORNER)"
out "liberty\t[file normalize $env(BLK_LIB)]"
out "netlist\t[file normalize $env(BLK_NETLIST)]"
out "sdc\t[file normalize $env(BLK_SDC)]"
out "spef\t[expr {$spef eq {} ? {none} : [file normalize $spef]}]"
if {$spef ne ""} {
    if {![file exists $spef.rules]} { puts stderr "sta.tcl: no $spef.rules (written by block/rcx.tcl)"; exit 2 }
    set f [open $spef.rules]; set rules [string trim [read $f]]; close $f
    out "rc_rules\t$rules"
    report_parasitic_annotation >> $rpt
}
set insts [get_cells *]
set linked 0
foreach c $insts {
    if {[get_property $c liberty_cell] eq "NULL"} {
        out "no_liberty_cell\t[get_full_name $c]\t[get_property $c ref_name]"
    } else {
        incr linked
    }
}
out "liberty_cells\t$linked of [llength $insts] instances"
report_worst_slack -max -digits 4 >> $rpt
report_worst_slack -min -digits 4 >> $rpt
report_check_types -max_slew -max_fanout -digits 4 >> $rpt
# fanout by count: load pins (cell inputs and top-level outputs) per net
foreach net [get_nets *] {
    set drivers {}
    set loads 0
    foreach pin [get_pins -quiet -of_objects $net] {
        set dir [get_property $pin direction]
        if {$dir eq "output"} { lappend drivers [get_full_name $pin] } elseif {$dir eq "input"} { incr loads }
    }
    foreach port [get_ports -quiet -of_objects $net] {
        set dir [get_property $port direction]
        if {$dir eq "input"} { lappend drivers [get_full_name $port] } elseif {$dir eq "output"} { incr loads }
    }
    foreach d $drivers { out "counted_fanout\t$d\t$loads" }
}
report_checks -path_delay max -digits 4 -fields {slew capacitance fanout} >> $rpt
report_checks -path_delay min -digits 4 >> $rpt
out "end\t$env(BLK_CORNER)"
