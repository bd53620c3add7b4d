#!/usr/bin/env tclsh
# Fails clearly when a tool or kit file that the project uses is missing.
set missing {}
foreach tool {magic netgen klayout ngspice openroad sta yosys iverilog vvp verilator strace tclsh} {
    if {[auto_execok $tool] eq ""} { lappend missing "tool $tool (not on PATH)" }
}
if {![info exists env(PDK_ROOT)]} { lappend missing "PDK_ROOT (not set)" } else {
    foreach f {
        sky130A/libs.tech/magic/sky130A.magicrc
        sky130A/libs.tech/netgen/sky130A_setup.tcl
        sky130A/libs.tech/klayout/drc/sky130A_mr.drc
        sky130A/libs.tech/combined/sky130.lib.spice
        sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
    } {
        if {![file exists [file join $env(PDK_ROOT) $f]]} { lappend missing "kit file \$PDK_ROOT/$f" }
    }
}
if {[llength $missing]} {
    foreach m $missing { puts stderr "check_tools: missing $m" }
    exit 1
}
puts "check_tools: every tool and kit file is present"
