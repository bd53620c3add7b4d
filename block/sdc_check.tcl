#!/usr/bin/env tclsh
# Compares the block's constraints with an expected table (Gaddra
# specification §8 for the SDC, §6 for the corner-RC pairs).
#   tclsh block/sdc_check.tcl BLOCK.sdc BLOCK.mk EXPECTED.txt
# EXPECTED holds "item value" lines (see tests/cases/block_sdc_expected.txt,
# written by reading the specification's tables).  The SDC must consist of the
# commands below and nothing else (comments and blank lines aside), each
# exactly once; block.mk must pair each corner with its Liberty file and
# RC rules, and set the corners and the RC rules with 'override' (so that
# neither the environment nor the command line changes them).
# Prints "sdc<TAB>block<TAB>pass|fail<TAB>reason"; exit 0 on pass, 1 on
# fail, 2 when a file is missing.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] signoff lib.tcl]

set num {[0-9]+(?:\.[0-9]+)?}
# command patterns of the SDC: item name(s) <- regexp with one group per value
set forms [list \
    clock           "^create_clock -name (\\S+) -period ($num)\$" \
    input_delay     "^set_input_delay ($num) -clock (\\S+) \\\[all_inputs\\\]\$" \
    output_delay    "^set_output_delay ($num) -clock (\\S+) \\\[all_outputs\\\]\$" \
    input_transition "^set_input_transition ($num) \\\[all_inputs\\\]\$" \
    output_load     "^set_load ($num) \\\[all_outputs\\\]\$" \
    derate_early    "^set_timing_derate -early ($num)\$" \
    derate_late     "^set_timing_derate -late ($num)\$" \
    max_transition  "^set_max_transition ($num) \\\[current_design\\\]\$" \
    max_fanout      "^set_max_fanout ($num) \\\[current_design\\\]\$" \
]

if {[llength $argv] != 3} { gad::fail sdc "usage: sdc_check.tcl BLOCK.sdc BLOCK.mk EXPECTED.txt" }
lassign $argv sdc mk exp
foreach f [list $sdc $mk $exp] { if {![file exists $f]} { gad::fail sdc "missing $f" } }

# expected values
set want [dict create]
set f [open $exp]
foreach line [split [read $f] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> k v]} { close $f; gad::fail sdc "$exp: unreadable line '$line'" }
    dict set want $k [string trim $v]
}
close $f

set problems {}
# the SDC, command by command
set got [dict create]
set f [open $sdc]; set text [read $f]; close $f
set n 0
foreach line [split $text \n] {
    incr n
    set line [regsub -all {\s+} [string trim $line] { }]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set hit ""
    foreach {item re} $forms {
        if {[regexp $re $line -> a b]} { set hit $item; break }
    }
    if {$hit eq ""} { lappend problems "$sdc line $n is not one of the expected commands: '$line'"; continue }
    if {[dict exists $got $hit]} { lappend problems "$sdc: $hit set twice (line $n)" }
    switch $hit {
        clock                      { dict set got clock_name $a; dict set got clock_period $b; dict set got $hit 1 }
        input_delay - output_delay { dict set got $hit $a; dict set got ${hit}_clock $b }
        default                    { dict set got $hit $a }
    }
}
foreach {k v} $want {
    if {[string match corner_* $k]} continue
    if {![dict exists $got $k]} { lappend problems "$sdc has no $k"; continue }
    set g [dict get $got $k]
    if {[string is double -strict $v]} {
        if {![string is double -strict $g] || $g != $v} { lappend problems "$k is $g, the specification says $v" }
    } elseif {$g ne $v} {
        lappend problems "$k is '$g', the specification says '$v'"
    }
}

# corner-RC pairs in block.mk: BLOCK_CORNERS, BLOCK_LIB_<c>, BLOCK_RC_<c>
set f [open $mk]; set mtext [read $f]; close $f
if {![regexp -line {^(override\s+)?BLOCK_CORNERS\s*:?=\s*(.*)$} $mtext -> ov corners]} {
    lappend problems "$mk sets no BLOCK_CORNERS"
    set corners {}
} elseif {$ov eq ""} {
    lappend problems "$mk sets BLOCK_CORNERS without 'override'"
}
set wc {}
foreach {k v} $want { if {[regexp {^corner_(\S+)$} $k -> c]} { lappend wc $c } }
if {[lsort $corners] ne [lsort $wc]} { lappend problems "corners in $mk: '$corners', the specification: '$wc'" }
foreach c $wc {
    lassign [dict get $want corner_$c] wlib wrc
    if {![regexp -line "^BLOCK_LIB_$c\\s*\\??=\\s*(\\S+)\\s*\$" $mtext -> lib]} { lappend problems "$mk sets no BLOCK_LIB_$c"; continue }
    if {![regexp -line "^(override\\s+)?BLOCK_RC_$c\\s*:?=\\s*(\\S+)\\s*\$" $mtext -> ov rc]} { lappend problems "$mk sets no BLOCK_RC_$c"; continue }
    if {$ov eq ""} { lappend problems "$mk sets BLOCK_RC_$c without 'override'" }
    if {[file tail $lib] ne $wlib} { lappend problems "corner $c reads [file tail $lib], the specification says $wlib" }
    if {$rc ne $wrc} { lappend problems "corner $c pairs RC rules '$rc', the specification says '$wrc'" }
}
if {[llength $problems]} { gad::verdict sdc block fail [join $problems "; "] }
gad::verdict sdc block pass "[llength [lsearch -all -inline -not -glob [dict keys $want] corner_*]] SDC values and [llength $wc] corner-RC pairs as the specification's tables"
