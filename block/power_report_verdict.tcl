#!/usr/bin/env tclsh
# Verdict of OpenSTA's report_power on the routed block (Gaddra
# specification §9.6, §10), from the files written by
# block/power_report.tcl, one per corner (OpenSTA's whole output, and a
# last line "exit<TAB>N" with its exit code, added by block/block.mk).
# Not the power-grid check: that is block/power_check.tcl (power.txt).
#   tclsh block/power_report_verdict.tcl CORNER:RC:FILE ...
# CORNER is the corner name (tt, ss), RC the RC-rules name paired with it
# (nom, max), FILE its report_power_CORNER.rpt.
# A corner fails on any warning, error or critical message of OpenSTA or
# OpenROAD (a line starting "Warning", "Error", "Critical", or
# "[WARNING", "[ERROR", "[CRITICAL"), on a non-zero exit, on an
# unannotated driver, and when report_power gives no switching power.
# A file that is missing, cut short (no exit line), or has a line that
# is none of the lines power_report.tcl and report_power write, or lacks
# one it needs, cannot be decided (exit 2).
# Prints one line per corner on stderr, then on stdout
#   power_report<TAB>block<TAB>pass|fail<TAB>reason
# with each corner's total, internal, switching and leakage power in W.
# Exit 0 on pass, 1 on fail, 2 when it cannot decide.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] signoff lib.tcl]

set num {[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
set step power_report

# messages of OpenSTA ("Warning 1645: ...", "Critical 226: ...",
# "Error: ...") and of OpenROAD ("[WARNING STA-1645] ...")
proc is_message {line} {
    return [regexp -nocase {^\s*\[?(warning|error|critical)\M} $line]
}

# read_run CORNER RC FILE -> dict {messages exit total internal switching
# leakage activity}, or an error when the file cannot be decided
proc read_run {corner rc file} {
    global num
    if {![file exists $file]} { error "$corner: no report_power output $file" }
    set f [open $file]; set text [read $f]; close $f
    set lines [split [string trimright $text \n] \n]
    if {![regexp {^exit\t([0-9]+)$} [lindex $lines end] -> code]} {
        error "$corner: $file is cut short (its last line is not 'exit<TAB>N')"
    }
    set lines [lrange $lines 0 end-1]
    set messages {}
    foreach l $lines { if {[is_message $l]} { lappend messages [string trim $l] } }
    set d [dict create exit $code messages $messages]
    # a run that stopped is judged by its messages and its exit code alone
    if {[llength $messages] || $code != 0} { return $d }
    # a complete run: every line must be one of the known ones
    set rows {}
    set n 0
    foreach l $lines {
        incr n
        if {[string trim $l] eq ""} continue
        if {[regexp {^(corner|liberty|netlist|sdc|spef|rc_rules|activity|end)\t(.+)$} $l -> key value]} {
            if {[dict exists $d line_$key]} { error "$corner: $file line $n: a second '$key' line" }
            dict set d line_$key $value
        } elseif {[regexp {^Found ([0-9]+) (partially )?unannotated drivers\.$} $l -> k partly]} {
            dict set d unannotated_[expr {$partly eq "" ? "full" : "partial"}] $k
        } elseif {[regexp {^Group\s+Internal\s+Switching\s+Leakage\s+Total$} $l]
                  || [regexp {^\s+Power\s+Power\s+Power\s+Power \(Watts\)$} $l]
                  || [regexp {^-+$} $l]
                  || [regexp "^\\s+(?:$num%\\s+){2}$num%\$" $l]} {
            continue
        } elseif {[regexp "^(Sequential|Combinational|Clock|Macro|Pad|Total)\\s+($num)\\s+($num)\\s+($num)\\s+($num)\\s+$num%\$" $l -> grp i s k t]} {
            if {[dict exists $rows $grp]} { error "$corner: $file line $n: a second '$grp' row" }
            dict set rows $grp [list $i $s $k $t]
        } else {
            error "$corner: $file line $n is not a line of power_report.tcl or report_power: '$l'"
        }
    }
    if {[lindex $lines 0] ne "corner\t$corner"} { error "$corner: $file does not start with 'corner<TAB>$corner'" }
    foreach key {liberty spef rc_rules activity end} {
        if {![dict exists $d line_$key]} { error "$corner: $file has no '$key' line" }
    }
    if {[dict get $d line_end] ne $corner} { error "$corner: $file ends with corner '[dict get $d line_end]'" }
    if {[string first "__${corner}_" [file tail [dict get $d line_liberty]]] < 0} {
        error "$corner: Liberty [file tail [dict get $d line_liberty]] is not the $corner corner's"
    }
    if {[string first ".${rc}." [file tail [dict get $d line_rc_rules]]] < 0} {
        error "$corner: RC rules [file tail [dict get $d line_rc_rules]] are not the '$rc' rules"
    }
    foreach k {full partial} {
        if {![dict exists $d unannotated_$k]} { error "$corner: $file has no '[expr {$k eq "full" ? "" : "partially "}]unannotated drivers' line" }
    }
    if {![dict exists $rows Total]} { error "$corner: $file has no readable report_power Total row" }
    lassign [dict get $rows Total] i s k t
    dict set d internal $i
    dict set d switching $s
    dict set d leakage $k
    dict set d total $t
    dict set d activity [dict get $d line_activity]
    return $d
}

if {[llength $argv] == 0} { gad::fail $step "usage: power_report_verdict.tcl CORNER:RC:FILE ..." }
set problems {}
set figures {}
set activity {}
foreach arg $argv {
    set parts [split $arg :]
    if {[llength $parts] != 3} { gad::fail $step "argument '$arg' is not CORNER:RC:FILE" }
    lassign $parts corner rc file
    if {[catch {read_run $corner $rc $file} d]} { gad::fail $step $d }
    set msgs [dict get $d messages]
    if {[llength $msgs]} {
        set more [expr {[llength $msgs] > 1 ? " (and [expr {[llength $msgs] - 1}] more)" : ""}]
        lappend problems "$corner: [lindex $msgs 0]$more"
        puts stderr "corner $corner: [llength $msgs] message(s), exit [dict get $d exit]"
        continue
    }
    if {[dict get $d exit] != 0} {
        lappend problems "$corner: OpenSTA exited [dict get $d exit]"
        continue
    }
    foreach k {full partial} {
        set u [dict get $d unannotated_$k]
        if {$u != 0} { lappend problems "$corner: $u [expr {$k eq "full" ? "" : "partially "}]unannotated drivers (parasitics missing)" }
    }
    if {!([dict get $d switching] > 0)} { lappend problems "$corner: no switching power (no activity reached the nets)" }
    set line [format "%s: total %s W (internal %s, switching %s, leakage %s)" $corner \
        [dict get $d total] [dict get $d internal] [dict get $d switching] [dict get $d leakage]]
    puts stderr "corner $line"
    lappend figures $line
    set activity [dict get $d activity]
}
set summary [join $figures "; "]
if {$activity ne ""} { append summary "; input activity $activity" }
if {[llength $problems]} {
    gad::verdict $step block fail "[join $problems {; }][expr {$summary eq {} ? {} : "; $summary"}]"
}
gad::verdict $step block pass "$summary; no warning"
