#!/usr/bin/env tclsh
# Verdict of the block's timing (Gaddra specification §8, §10) from the
# OpenSTA reports written by block/sta.tcl, one per corner.
#   tclsh block/sta_verdict.tcl CORNER:RC:REPORT ...
# CORNER is the corner name (tt, ss), RC the RC-rules name paired with it
# (nom, max; "-" for a run without parasitics), REPORT its report file.
# Each report must be complete (corner ... end), name the corner's Liberty
# file (gaddra__<corner>_...) and, with parasitics, the paired RC rules and
# no unannotated driver.  It fails on any negative slack (setup or hold),
# any max-transition or max-fanout violation, a fanout count over OpenSTA's
# limit, an OpenSTA fanout figure that disagrees with the netlist count,
# an instance without a Liberty cell (OpenSTA's black box: nothing timed
# through it), and on any line it needs and cannot find or read.
# Prints one line per corner on stderr, then on stdout
#   sta<TAB>block<TAB>pass|fail<TAB>reason
# with the worst (least) setup and hold slack over the corners and the
# corner each comes from.  Exit 0 on pass, 1 on fail, 2 when it cannot run.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] signoff lib.tcl]

set num {-?[0-9]+(?:\.[0-9]+)?}

# row_after TEXT TITLE -> the first table row (ending in "(MET)" or
# "(VIOLATED)") within five lines after the line TITLE
proc row_after {text title} {
    set lines [split $text \n]
    set i [lsearch -exact $lines $title]
    if {$i < 0} { return "" }
    foreach l [lrange $lines [expr {$i + 1}] [expr {$i + 6}]] {
        if {[regexp {\((MET|VIOLATED)\)\s*$} $l]} { return $l }
    }
    return ""
}

# read_report CORNER RC FILE -> dict of the corner's figures, or error
proc read_report {corner rc file} {
    global num
    if {![file exists $file]} { error "$corner: no report $file" }
    set f [open $file]; set text [read $f]; close $f
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "corner\t$corner"} { error "$corner: report does not start with 'corner\t$corner'" }
    if {[lindex $lines end] ne "end\t$corner"} { error "$corner: report is cut short (no 'end\t$corner' line)" }
    set d [dict create corner $corner]
    if {![regexp -line {^liberty\t(.*)$} $text -> lib]} { error "$corner: no liberty line" }
    if {[string first "__${corner}_" [file tail $lib]] < 0} { error "$corner: Liberty [file tail $lib] is not the $corner corner's" }
    if {![regexp -line {^spef\t(.*)$} $text -> spef]} { error "$corner: no spef line" }
    if {$rc ne "-"} {
        if {![regexp -line {^rc_rules\t(.*)$} $text -> rules]} { error "$corner: no rc_rules line" }
        if {[string first ".${rc}." [file tail $rules]] < 0} { error "$corner: RC rules [file tail $rules] are not the '$rc' rules" }
        foreach kind {{} {partially }} {
            if {![regexp "Found (\\d+) ${kind}unannotated drivers\\." $text -> n]} { error "$corner: no '${kind}unannotated drivers' line" }
            if {$n != 0} { error "$corner: $n ${kind}unannotated drivers (parasitics missing)" }
        }
    }
    if {![regexp -line {^liberty_cells\t(\d+) of (\d+) instances$} $text -> nlinked ninst] || $ninst == 0} {
        error "$corner: no readable 'liberty_cells' line"
    }
    set unlinked [regexp -all -inline -line {^no_liberty_cell\t(\S+)\t(\S+)$} $text]
    if {[llength $unlinked] / 3 != $ninst - $nlinked} {
        error "$corner: [expr {[llength $unlinked] / 3}] no_liberty_cell lines for [expr {$ninst - $nlinked}] instances without a Liberty cell"
    }
    dict set d unlinked [lmap {- i c} $unlinked {string cat $i " (" $c ")"}]
    foreach mm {max min} {
        if {![regexp -line "^worst slack $mm ($num)\$" $text -> s]} { error "$corner: no readable 'worst slack $mm'" }
        dict set d slack_$mm $s
    }
    set r [row_after $text "max slew"]
    if {![regexp "^(\\S+)\\s+($num)\\s+($num)\\s+($num)\\s+\\((MET|VIOLATED)\\)\\s*\$" $r -> pin lim val sl st]} {
        error "$corner: no readable max slew row"
    }
    dict set d slew [list $pin $lim $val $sl $st]
    # (OpenSTA 3.1 leaves a negative fanout slack blank: it is then the
    # limit less the fanout)
    set r [row_after $text "max fanout"]
    if {![regexp "^(\\S+)\\s+($num)\\s+($num)\\s+(?:($num)\\s+)?\\((MET|VIOLATED)\\)\\s*\$" $r -> pin lim val sl st]} {
        error "$corner: no readable max fanout row"
    }
    if {$sl eq ""} { set sl [expr {$lim - $val}] }
    dict set d fanout [list $pin $lim $val $sl $st]
    set counted [dict create]
    foreach {-> p n} [regexp -all -inline -line {^counted_fanout\t(\S+)\t(\d+)$} $text] { dict set counted $p $n }
    if {![dict size $counted]} { error "$corner: no counted_fanout lines" }
    dict set d counted $counted
    set paths [regexp -all -inline -line "^\\s*($num)\\s+slack \\((MET|VIOLATED)\\)\\s*\$" $text]
    if {[llength $paths] < 6} { error "$corner: fewer than two path reports (max and min)" }
    dict set d paths [expr {[llength $paths] / 3}]
    dict set d path_violated [expr {[lsearch -all -exact $paths VIOLATED] ne ""}]
    return $d
}

if {[llength $argv] == 0} { gad::fail sta "usage: sta_verdict.tcl CORNER:RC:REPORT ..." }
set problems {}
set corners {}
set worst_setup {}; set worst_hold {}
foreach arg $argv {
    set parts [split $arg :]
    if {[llength $parts] != 3} { gad::fail sta "argument '$arg' is not CORNER:RC:REPORT" }
    lassign $parts corner rc file
    if {[catch {read_report $corner $rc $file} d]} { gad::fail sta $d }
    lassign [dict get $d slew] spin slim sval ssl sst
    lassign [dict get $d fanout] fpin flim fval fsl fst
    set counted [dict get $d counted]
    # the worst counted fanout, first pin in report order on a tie
    set cmax -1; set cpin ""
    dict for {p n} $counted { if {$n > $cmax} { set cmax $n; set cpin $p } }
    foreach mm {max min} what {setup hold} {
        set s [dict get $d slack_$mm]
        if {$s < 0} { lappend problems "$corner: $what slack $s ns" }
    }
    set ul [dict get $d unlinked]
    if {[llength $ul]} { lappend problems "$corner: [llength $ul] instances without a Liberty cell, not timed: [join $ul {, }]" }
    if {[dict get $d path_violated]} { lappend problems "$corner: a reported path is VIOLATED" }
    if {$sst ne "MET" || $ssl < 0} { lappend problems "$corner: max transition $sval ns at $spin over its limit $slim ns" }
    if {$fst ne "MET" || $fsl < 0} { lappend problems "$corner: fanout $fval at $fpin over its limit $flim" }
    if {$cmax > $flim} { lappend problems "$corner: counted fanout $cmax at $cpin over the limit $flim" }
    if {![dict exists $counted $fpin]} {
        lappend problems "$corner: OpenSTA's worst fanout pin $fpin has no counted fanout"
    } elseif {[dict get $counted $fpin] != $fval} {
        lappend problems "$corner: OpenSTA gives fanout $fval at $fpin, the netlist has [dict get $counted $fpin] loads (does the Liberty give fanout_load?)"
    }
    set line [format "corner %s: setup slack %s ns, hold slack %s ns, worst transition %s ns at %s (limit %s), worst fanout %s at %s (limit %s)" \
        $corner [dict get $d slack_max] [dict get $d slack_min] $sval $spin $slim $fval $fpin $flim]
    puts stderr $line
    foreach mm {max min} var {worst_setup worst_hold} {
        set s [dict get $d slack_$mm]
        if {[set $var] eq {} || $s < [lindex [set $var] 0]} { set $var [list $s $corner] }
    }
    lappend corners $corner
}
set summary [format "worst setup slack %s ns (%s), worst hold slack %s ns (%s), corners %s" \
    {*}$worst_setup {*}$worst_hold [join $corners ,]]
if {[llength $problems]} { gad::verdict sta block fail "[join $problems {; }]; $summary" }
gad::verdict sta block pass $summary
