# Gaddra test harness (plain tclsh).  tests/run.tcl sources this, then
# every tests/test_*.tcl in name order.  A test file declares cases:
#
#   gadtest::case NAME BODY            -- passes when BODY returns, fails on error
#   gadtest::miss NAME REASON BODY     -- a listed miss: a case known to fail
#                                         for REASON; it stays in, is run and
#                                         printed, and does not fail CI
#   gadtest::last NAME BODY            -- a case run after every test file of
#                                         the run (by gadtest::summary), for a
#                                         case that judges the run's results
#
# gadtest::results keeps one {FILE NAME pass|fail|miss} per case run so far
# (FILE: the test file's name, e.g. test_lef.tcl).
#
# Helpers for bodies: gadtest::run (a command, its exit code and output),
# gadtest::expect (assert), gadtest::copy (a copy of the sources in which a
# damaged-copy patch is applied at fuzz 0 and no offset), gadtest::patch,
# gadtest::read.
namespace eval gadtest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable passed 0
    variable failed 0
    variable misses {}
    variable results {}
    variable last {}
    variable nproc 2
    catch {set nproc [string trim [exec nproc]]}
}

# gadtest::cells ?KIND? -- the library's cells from its one list
# (char/cells.tcl), all of them or those of KIND (logic, tap).  The list is
# read afresh in an interpreter of its own, so that a test that registers
# other cells in ::char::cells (the kit comparison's char::register) does
# not change it
proc gadtest::cells {{kind {}}} {
    variable root
    set i [interp create]
    set rc [catch {
        $i eval [list source [file join $root char cells.tcl]]
        if {$kind eq {}} { $i eval {dict keys $char::cells} } else { $i eval [list char::cells_of $kind] }
    } r]
    interp delete $i
    if {$rc} { error "gadtest::cells: char/cells.tcl: $r" }
    if {![llength $r]} { error "gadtest::cells: char/cells.tcl lists no cell[expr {$kind eq {} ? {} : " of kind $kind"}]" }
    return $r
}

proc gadtest::case {name body} {
    variable passed; variable failed; variable results
    set t0 [clock milliseconds]
    set rc [catch {uplevel #0 $body} msg]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set file [file tail [info script]]
    if {$rc == 0 || $rc == 2} {
        incr passed
        lappend results [list $file $name pass]
        puts [format "PASS  %-58s %6.1fs" $name $dt]
    } else {
        incr failed
        lappend results [list $file $name fail]
        puts [format "FAIL  %-58s %6.1fs" $name $dt]
        foreach l [split $msg \n] { puts "      $l" }
    }
    flush stdout
}

proc gadtest::miss {name reason body} {
    variable misses; variable results
    set rc [catch {uplevel #0 $body} msg]
    lappend results [list [file tail [info script]] $name miss]
    if {$rc == 0 || $rc == 2} {
        puts "MISS? $name: listed as a miss ($reason) but it now passes: take it off the list"
        lappend misses [list $name "now passes"]
    } else {
        puts "MISS  $name: $reason"
        foreach l [lrange [split $msg \n] 0 5] { puts "      $l" }
        lappend misses [list $name $reason]
    }
    flush stdout
}

proc gadtest::expect {cond msg} {
    if {![uplevel 1 [list expr $cond]]} { error "expected $cond: $msg" }
}

# gadtest::run ?-dir DIR? cmd ... -> list {exitcode output}
proc gadtest::run {args} {
    variable root
    set dir $root
    if {[lindex $args 0] eq "-dir"} { set dir [lindex $args 1]; set args [lrange $args 2 end] }
    set here [pwd]
    cd $dir
    set rc [catch {exec -ignorestderr {*}$args 2>@1} out opts]
    cd $here
    if {$rc} {
        set code 1
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] }
        return [list $code $out]
    }
    return [list 0 $out]
}

proc gadtest::read {file} {
    set f [open $file]; set t [::read $f]; close $f; return $t
}

proc gadtest::write {file text} {
    file mkdir [file dirname $file]
    set f [open $file w]; puts -nonewline $f $text; close $f
}

# gadtest::patch DIR PATCHFILE ?-dry-run? -- apply PATCHFILE in DIR with
# `patch -p1 --fuzz=0 --forward`; fails unless patch exits 0 and prints
# nothing but one "patching file F" (or, with -dry-run, "checking file F")
# line per file: an offset, a fuzz, a reversed or already applied patch,
# a failed hunk or garbage is an error.
proc gadtest::patch {dir file {mode {}}} {
    if {![file isfile $file]} { error "no patch $file" }
    set opts [list -p1 --fuzz=0 --forward --no-backup-if-mismatch --reject-file=- -i $file]
    set verb patching
    if {$mode eq "-dry-run"} { set opts [linsert $opts 0 --dry-run]; set verb checking } elseif {$mode ne {}} {
        error "gadtest::patch: unknown mode '$mode'"
    }
    lassign [run -dir $dir patch {*}$opts] rc out
    set files 0
    set bad {}
    foreach line [split $out \n] {
        if {[regexp "^$verb file \\S+\$" $line]} { incr files } else { lappend bad $line }
    }
    if {$rc != 0 || $files == 0 || [llength $bad] || [regexp -nocase {offset|fuzz} $out]} {
        error "patch [file tail $file] does not apply cleanly (fuzz 0, no offset; exit $rc):\n$out"
    }
}

# gadtest::copy NAME ?PATCH? -> a fresh copy of the tracked sources (no
# build/) under build/copies/NAME, with PATCH applied by gadtest::patch:
# at fuzz 0, with no offset, or the copy fails.  PATCH is a file name in
# tests/patches (an absolute path is taken as it is).
proc gadtest::copy {name {patch {}}} {
    variable root
    set dst [file join $root build copies $name]
    file delete -force $dst
    file mkdir $dst
    set files [split [string trim [exec git -C $root ls-files --cached --others --exclude-standard]] \n]
    foreach f $files {
        if {![file exists [file join $root $f]]} continue
        file mkdir [file join $dst [file dirname $f]]
        file copy -force [file join $root $f] [file join $dst $f]
    }
    if {$patch ne {}} {
        gadtest::patch $dst [file join $root tests patches $patch]
    }
    return $dst
}

proc gadtest::last {name body} {
    variable last
    lappend last [list [file tail [info script]] $name $body]
}

proc gadtest::summary {} {
    variable passed; variable failed; variable misses; variable last
    foreach l $last {
        lassign $l file name body
        puts "== $file (run after every test file)"
        # info script names the declaring file while the case runs
        set was [info script]
        info script $file
        case $name $body
        info script $was
    }
    set last {}
    puts ""
    puts "Listed misses (known failures that do not fail CI): [llength $misses]"
    foreach m $misses { puts "  - [lindex $m 0]: [lindex $m 1]" }
    puts ""
    puts "No radiation or silicon results are claimed; total-dose behaviour was not simulated."
    puts "$passed passed, $failed failed"
    return [expr {$failed == 0 ? 0 : 1}]
}
