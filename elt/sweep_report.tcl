#!/usr/bin/env tclsh
# The ELT sweep's report (Gaddra specification §5.3):
#   tclsh elt/sweep_report.tcl elt/sweep.txt build/sweep > build/sweep/sweep.md
# reads each geometry's Magic netlist, Laplace solve and DRC reports from
# build/sweep/<name>/ (elt/elt.mk makes them), computes the procedure's W
# (elt/elt.tcl) and prints the report: the run that made it, the table,
# every miss beyond 3% and each geometry's DRC counts.  Exits 1 naming
# the file on anything missing or unparsed.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech figures.tcl]
source [file join $root elt elt.tcl]
source [file join $root elt sweep_lib.tcl]
if {[llength $argv] != 2} { puts stderr "usage: sweep_report.tcl SWEEP_LIST DIR"; exit 2 }
lassign $argv list dir
if {[catch {
    set rows [lmap g [sweep::read_list $list] {sweep::row $g $dir}]
    # the run: the commit of the sources, and whether they had changes
    set commit [string trim [exec git -C $root rev-parse --short=12 HEAD]]
    set dirty [string trimright [exec git -C $root status --porcelain --untracked-files=no -- \
                                     elt cells tech signoff Makefile] \n]
    set state [expr {$dirty eq "" ? "no uncommitted change in elt/, cells/, tech/, signoff/ or the Makefile" \
                         : "WITH UNCOMMITTED CHANGES: [join [lmap l [split $dirty \n] {string range $l 3 end}] {, }]"}]
    set run "Run: `make -j2 sweep` (elt/elt.mk) at commit $commit, $state; [llength $rows] geometries;\
             [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]."
    puts -nonewline [sweep::report $rows $run]
} err]} {
    puts stderr "sweep_report.tcl: $err"
    exit 1
}
