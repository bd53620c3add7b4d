# Small helpers shared by the sign-off scripts (plain tclsh).
namespace eval gad {}

# gad::verdict step cell pass|fail reason -- print the one machine-readable
# line of a check and exit 0 on pass, 1 on fail.
proc gad::verdict {step cell result reason} {
    puts "$step\t$cell\t$result\t$reason"
    exit [expr {$result eq "pass" ? 0 : 1}]
}

# gad::dose -- the §1.3 statement, the second line of a report whose
# first line is its verdict (figures, views-agree, corners)
variable gad::dose "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."

# gad::verdict_report step cell pass|fail reason -- gad::verdict for a
# report meant to be read as well as parsed: the verdict line, then the
# §1.3 statement
proc gad::verdict_report {step cell result reason} {
    puts "$step\t$cell\t$result\t$reason"
    puts $gad::dose
    exit [expr {$result eq "pass" ? 0 : 1}]
}

# gad::fail step reason -- a check that cannot run fails (exit 2)
proc gad::fail {step reason} {
    puts "$step\t-\tfail\tcannot run: $reason"
    exit 2
}

# gad::subckt_ports file cell -> the port list of ".subckt cell ..." in a
# SPICE or CDL file (continuation lines joined, parameters dropped); a
# file without that subcircuit fails.
proc gad::subckt_ports {file cell} {
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
            set ports {}
            foreach w $rest { if {[string first = $w] < 0} { lappend ports $w } }
            return $ports
        }
    }
    error "no .subckt $cell in $file"
}

# gad::extraction_warnings file -> list of Magic's extraction warnings
# written by signoff/extract.tcl (FILE is NETLIST.feedback); a missing or
# unreadable file is an error, never an empty list.
proc gad::extraction_warnings {file} {
    if {![file exists $file]} { error "missing $file" }
    set f [open $file]; set text [read $f]; close $f
    if {![regexp -line {^feedback\t(\d+)$} $text -> n]} { error "unreadable $file" }
    set msgs [lmap m [regexp -all -inline -line {^warning\t.*$} $text] {string range $m 8 end}]
    if {$n > 0 && [llength $msgs] == 0} { set msgs [list "$n warnings"] }
    return $msgs
}

# gad::need tool -- fail when a tool is not on PATH
proc gad::need {tool} {
    if {[auto_execok $tool] eq ""} { gad::fail need "tool '$tool' is not on PATH" }
}
