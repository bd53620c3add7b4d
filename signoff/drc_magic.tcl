# Magic DRC (Gaddra specification §9.1), style drc(full), on one layout
# (a cell, or an array of signoff/arrays.tcl with its subcells).
#   GAD_LAYOUT=path/to/top.mag GAD_REPORT=out.txt [GAD_PATH="dir dir ..."] \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc signoff/drc_magic.tcl
# GAD_PATH lists the folders that hold the subcells (build/<cell>).  Every
# cell of the hierarchy must be read: Magic reports an unreadable subcell
# and then finds "No errors" in the holes it leaves, so a cell marked
# not-found stops the run.
# Report, tab-separated, one item a line:
#   magic_drc  <top cell>  <drc style>
#   rule       <count>  <rule name or ->  <Magic's text>
#   box        <x1 y1 x2 y2>   one line for each error box of the rule line
#                              above it (um, top-cell coordinates)
#   total      <sum of the rule counts>
#   magic_count_total  <what `drc list count total` says>
#   seconds    <time of drc check + catchup>
#   end
# Counts are the error boxes that `drc listall why` returns for the whole
# hierarchy under the top cell (one error inside a subcell counts once per
# instance), and every box is written, so that the verdict can place each
# one (signoff/drc_rings.py says where the ELT rings are).
# `drc list count total` is written beside it as a cross-check only: it
# counts Magic's error tiles, not errors, and has been seen to say 0 while
# errors stand.  The report is written to a temporary name and
# renamed at the end, so a run that stops early leaves no report.
# The verdict is drawn from this report by signoff/drc_verdict.tcl.
# make -j runs several Magic processes on the same .mag files; with file
# locking on, each later one opens a cell read-only, and Magic's `lef write`
# of a read-only cell leaves out the LEF header (seen on gad_gr under
# `make -j8 --shuffle=1 signoff`).  These runs save only their own outputs.
locking disable
foreach v {GAD_LAYOUT GAD_REPORT} {
    if {![info exists env($v)]} { puts stderr "drc_magic.tcl: set $v"; exit 2 }
}
set layout [file normalize $env(GAD_LAYOUT)]
set report $env(GAD_REPORT)
file delete -force $report
if {![file exists $layout]} { puts stderr "drc_magic.tcl: no layout $layout"; exit 2 }
if {[catch {
    snap internal
    box 0 0 1um 1um
    set scale [lindex [box values] 2]
    if {$scale <= 0} { error "cannot read Magic's internal scale" }
    set top [file rootname [file tail $layout]]
    addpath [file dirname $layout]
    if {[info exists env(GAD_PATH)]} {
        foreach d $env(GAD_PATH) { addpath [file normalize $d] }
    }
    load $top
    select top cell
    expand
    foreach c [cellname list allcells] {
        if {$c eq "(UNNAMED)"} continue
        set flags [cellname list flags $c]
        if {"not-found" in $flags || "available" ni $flags} {
            error "cell $c of $top could not be read (flags: $flags)"
        }
    }
    select top cell
    set bb [box values]
    if {[lindex $bb 0] >= [lindex $bb 2] || [lindex $bb 1] >= [lindex $bb 3]} {
        error "layout $top is empty (bounding box $bb)"
    }
    drc style drc(full)
    set style [drc list style]
    if {$style ne "drc(full)"} { error "DRC style is '$style', not drc(full)" }
    drc on
    select top cell
    set t0 [::tcl::clock::milliseconds]
    drc check
    drc catchup
    set seconds [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    select top cell
    set total [drc list count total]
    set why [drc listall why]
    set f [open $report.tmp w]
    puts $f "magic_drc\t$top\tdrc(full)"
    set sum 0
    foreach {text boxes} $why {
        set n [llength $boxes]
        incr sum $n
        set rule "-"
        regexp {\(([^()]*)\)\s*$} $text -> rule
        puts $f "rule\t$n\t$rule\t$text"
        foreach b $boxes {
            if {[llength $b] != 4} { error "Magic gave an error box '$b' for '$text'" }
            set um {}
            foreach c $b { lappend um [format %.3f [expr {double($c) / $scale}]] }
            puts $f "box\t$um"
        }
    }
    puts $f "total\t$sum"
    puts $f "magic_count_total\t$total"
    puts $f "seconds\t$seconds"
    puts $f "end"
    close $f
    file rename -force $report.tmp $report
} err]} {
    puts stderr "drc_magic.tcl: $err"
    exit 1
}
quit -noprompt
