#!/usr/bin/env tclsh
# DRC verdict of one layout (Gaddra specification §9.1).
#   tclsh signoff/drc_verdict.tcl TOP MAGIC_REPORT REPORT.lyrdb TOP.inst RINGS EXPECTED
#     TOP           the layout's top cell (ctx_<cell>, abut or the block)
#     MAGIC_REPORT  written by signoff/drc_magic.tcl, every error box listed
#     REPORT.lyrdb  written by the kit's KLayout deck (signoff/drc_klayout.tcl)
#     TOP.inst      instance counts (signoff/arrays.tcl, block/merge.py)
#     RINGS         the layout's nfet gate regions, ELT rings marked, per
#                   instance (signoff/drc_rings.py on the layout's GDS)
#     EXPECTED      poly.11 errors per instance of each cell (signoff/drc_expected.txt)
# Prints one line "drc<TAB>TOP<TAB>pass|fail<TAB>reason" and exits 0 on
# pass, 1 on fail, 2 when it cannot decide (a missing or unreadable
# report, a cell without an expected count, instance counts that the
# layout does not bear out).  The limit is zero errors; the poly.11
# errors of the ELT gates are counted, not waived:
#   - every poly.11 box of Magic lies on an ELT ring: wholly inside the
#     gate region of a ring (RINGS) and with one of that region's concave
#     corners on it (Magic marks the corners where the gate bends);
#   - the boxes on the rings of each instance number exactly the cell's
#     listed count, instance by instance (so an ELT mark fewer in one
#     place cannot stand in for a bent gate elsewhere), and in all exactly
#     the sum over TOP.inst;
#   - Magic shows nothing else, and the KLayout report holds no item.
#
#   tclsh signoff/drc_verdict.tcl -gate VERDICT_FILE ...
# Prints the line of each verdict file, then the statement of Gaddra
# specification §1.3, and exits 0 only when every file holds exactly one
# line of the form "<check><TAB><name><TAB>pass<TAB>...".
set here [file dirname [file normalize [info script]]]
source [file join $here drc_klayout.tcl]

proc cannot {top msg} {
    puts "drc\t$top\tfail\tcannot run: $msg"
    exit 2
}

proc readlines {file} {
    set f [open $file]; set t [read $f]; close $f
    return [split [string trimright $t \n] \n]
}

# magic_report FILE TOP -> dict rules (rule -> count), boxes (rule -> list
# of boxes, um), texts (rule -> Magic's text), total, count_total, seconds.
# Every line must be read; anything else is an error.
proc magic_report {file top} {
    if {![file exists $file]} { error "no Magic report $file" }
    set lines [readlines $file]
    if {[llength $lines] < 5} { error "Magic report $file is truncated ([llength $lines] lines)" }
    if {[lindex $lines 0] ne "magic_drc\t$top\tdrc(full)"} {
        error "Magic report $file does not start with the header for $top, style drc(full): '[lindex $lines 0]'"
    }
    set r [dict create rules {} boxes {} texts {}]
    set state rules
    set sum 0
    set owed 0   ;# box lines still due to the last rule line
    set num {-?[0-9]+(?:\.[0-9]+)?}
    foreach line [lrange $lines 1 end] {
        if {$owed > 0 && ![string match "box\t*" $line]} {
            error "Magic report $file: rule $rule lists [expr {$n - $owed}] boxes of $n"
        }
        switch -regexp -matchvar m -- $line {
            {^rule\t([0-9]+)\t([^\t]+)\t([^\t]+)$} {
                if {$state ne "rules"} { error "Magic report $file: rule line after the totals: '$line'" }
                lassign $m - n rule text
                if {$n < 1} { error "Magic report $file: rule line with no error: '$line'" }
                dict update r rules rules { dict incr rules $rule $n }
                if {![dict exists $r texts $rule]} { dict set r texts $rule $text }
                incr sum $n
                set owed $n
            }
            {^box\t(\S+) (\S+) (\S+) (\S+)$} {
                if {$owed == 0} { error "Magic report $file: box line beyond its rule's count: '$line'" }
                set b [lrange $m 1 end]
                foreach c $b {
                    if {![regexp "^$num\$" $c]} { error "Magic report $file: unreadable box '$line'" }
                }
                dict update r boxes boxes { dict lappend boxes $rule $b }
                incr owed -1
            }
            {^total\t([0-9]+)$} {
                if {$state ne "rules"} { error "Magic report $file: misplaced '$line'" }
                dict set r total [lindex $m 1]; set state total
            }
            {^magic_count_total\t([0-9]+)$} {
                if {$state ne "total"} { error "Magic report $file: misplaced '$line'" }
                dict set r count_total [lindex $m 1]; set state count
            }
            {^seconds\t([0-9.]+)$} {
                if {$state ne "count"} { error "Magic report $file: misplaced '$line'" }
                dict set r seconds [lindex $m 1]; set state seconds
            }
            {^end$} {
                if {$state ne "seconds"} { error "Magic report $file: 'end' before the totals" }
                set state end
            }
            default { error "Magic report $file: unreadable line '$line'" }
        }
    }
    if {$state ne "end"} { error "Magic report $file is truncated (no 'end' line)" }
    if {[dict get $r total] != $sum} {
        error "Magic report $file: total [dict get $r total] is not the sum of its rule lines ($sum)"
    }
    return $r
}

# nm VALUE -> the value (um, 0.001 grid) in integer nm
proc nm {v} { return [expr {round($v * 1000.0)}] }

# rings_file FILE TOP -> dict insts (id -> cell), where (id -> placement),
# gates (id -> dict kind ring|open inst id|- cell cell|- rects {{x1 y1 x2
# y2} ...} corners {{x y} ...}), in integer nm.
# Every line must be read; anything else is an error.
proc rings_file {file top} {
    if {![file exists $file]} { error "no ring list $file" }
    set lines [readlines $file]
    if {[lindex $lines 0] ne "drc_rings\t$top"} {
        error "ring list $file does not start with the header for $top: '[lindex $lines 0]'"
    }
    if {[lindex $lines end] ne "end"} { error "ring list $file is truncated (no 'end' line)" }
    set num {-?[0-9]+(?:\.[0-9]+)?}
    set r [dict create insts {} where {} gates {}]
    foreach line [lrange $lines 1 end-1] {
        if {[regexp {^inst\t([0-9]+)\t([A-Za-z0-9_]+)\t(\S+ \S+ \S+)$} $line -> id cell at]} {
            if {[dict size [dict get $r gates]]} { error "ring list $file: instance line after the gates: '$line'" }
            if {[dict exists $r insts $id]} { error "ring list $file: instance $id listed twice" }
            dict set r insts $id $cell
            dict set r where $id $at
        } elseif {[regexp {^gate\t([0-9]+)\t(ring|open)\t([0-9]+|-)\t([A-Za-z0-9_]+|-)$} $line -> g kind id cell]} {
            if {[dict exists $r gates $g]} { error "ring list $file: gate $g listed twice" }
            if {$id ne "-" && (![dict exists $r insts $id] || [dict get $r insts $id] ne $cell)} {
                error "ring list $file: gate $g names instance $id of $cell, which is not listed"
            }
            dict set r gates $g [dict create kind $kind inst $id cell $cell rects {} corners {}]
        } elseif {[regexp "^rect\t(\[0-9\]+)\t($num) ($num) ($num) ($num)\$" $line -> g x1 y1 x2 y2]} {
            if {![dict exists $r gates $g]} { error "ring list $file: rectangle of an unlisted gate: '$line'" }
            if {$x1 >= $x2 || $y1 >= $y2} { error "ring list $file: empty rectangle '$line'" }
            set rects [dict get $r gates $g rects]
            dict set r gates $g rects [lappend rects [list [nm $x1] [nm $y1] [nm $x2] [nm $y2]]]
        } elseif {[regexp "^corner\t(\[0-9\]+)\t($num) ($num)\$" $line -> g x y]} {
            if {![dict exists $r gates $g]} { error "ring list $file: corner of an unlisted gate: '$line'" }
            set corners [dict get $r gates $g corners]
            dict set r gates $g corners [lappend corners [list [nm $x] [nm $y]]]
        } else {
            error "ring list $file: unreadable line '$line'"
        }
    }
    dict for {g d} [dict get $r gates] {
        if {![llength [dict get $d rects]]} { error "ring list $file: gate $g has no rectangle" }
    }
    return $r
}

# covered BOX RECTS -> 1 when the disjoint rectangles cover the box whole
proc covered {box rects} {
    lassign $box bx1 by1 bx2 by2
    set area [expr {($bx2 - $bx1) * ($by2 - $by1)}]
    if {$area <= 0} { return 0 }
    set in 0
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set w [expr {min($bx2, $x2) - max($bx1, $x1)}]
        set h [expr {min($by2, $y2) - max($by1, $y1)}]
        if {$w > 0 && $h > 0} { incr in [expr {$w * $h}] }
    }
    return [expr {$in == $area}]
}

# on_corner BOX CORNERS -> 1 when one of the points lies in the closed box
proc on_corner {box corners} {
    lassign $box bx1 by1 bx2 by2
    foreach c $corners {
        lassign $c x y
        if {$x >= $bx1 && $x <= $bx2 && $y >= $by1 && $y <= $by2} { return 1 }
    }
    return 0
}

# place_box BOX RINGS -> {gate-id ""} when the box (um) lies on an ELT
# ring, or {"" reason} when it does not
proc place_box {box rings} {
    set b {}
    foreach c $box { lappend b [nm $c] }
    dict for {g d} [dict get $rings gates] {
        if {![covered $b [dict get $d rects]]} continue
        if {![on_corner $b [dict get $d corners]]} {
            return [list {} "lies inside gate region $g but on none of its concave corners"]
        }
        if {[dict get $d kind] ne "ring"} {
            return [list {} "lies on gate region $g, which is not an ELT ring (no hole of n-diffusion)"]
        }
        if {[dict get $d inst] eq "-"} {
            return [list {} "lies on ELT ring $g, which belongs to no instance"]
        }
        return [list $g {}]
    }
    return [list {} "lies wholly inside no nfet gate region"]
}

# inst_counts FILE -> dict cell -> number of instances
proc inst_counts {file} {
    if {![file exists $file]} { error "no instance list $file" }
    set d [dict create]
    foreach line [readlines $file] {
        if {[regexp {^#} $line] || [regexp {^place\t} $line]} continue
        if {![regexp {^inst\t([A-Za-z0-9_]+)\t([0-9]+)$} $line -> c n]} {
            error "instance list $file: unreadable line '$line'"
        }
        if {[dict exists $d $c]} { error "instance list $file: $c listed twice" }
        dict set d $c $n
    }
    if {[dict size $d] == 0} { error "instance list $file lists no instance" }
    return $d
}

# expected_counts FILE -> dict cell -> poly.11 errors per instance
proc expected_counts {file} {
    if {![file exists $file]} { error "no expected-count file $file" }
    set d [dict create]
    foreach line [readlines $file] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^([A-Za-z0-9_]+)\s+([0-9]+)\s+(\S.*)$} $line -> c n why]} {
            error "expected-count file $file: unreadable line '$line' (cell, count, reason)"
        }
        if {[dict exists $d $c]} { error "expected-count file $file: $c listed twice" }
        dict set d $c $n
    }
    return $d
}

# Gaddra specification §1.3: stated once in every gate's output
set statement "note: total-dose behaviour was not simulated; no radiation or silicon results are claimed (Gaddra specification §1.3)"

proc gate {files} {
    set ok 1
    if {[llength $files] == 0} { puts "gate: no verdict file given"; exit 2 }
    foreach file $files {
        if {![file exists $file]} { puts "gate: no verdict file $file"; set ok 0; continue }
        set lines [readlines $file]
        if {[llength $lines] != 1} {
            puts "gate: $file holds [llength $lines] lines, not one verdict line"; set ok 0; continue
        }
        set line [lindex $lines 0]
        puts $line
        if {![regexp {^[a-z]+\t[^\t]+\t(pass|fail)\t} $line -> result]} {
            puts "gate: unreadable verdict in $file"; set ok 0; continue
        }
        if {$result ne "pass"} { set ok 0 }
    }
    puts $::statement
    exit [expr {$ok ? 0 : 1}]
}

if {[lindex $argv 0] eq "-gate"} { gate [lrange $argv 1 end] }
if {[llength $argv] != 6} {
    cannot - "usage: drc_verdict.tcl TOP MAGIC_REPORT REPORT.lyrdb TOP.inst RINGS EXPECTED"
}
lassign $argv top magic lyrdb inst ringfile expected
if {[catch {
    set m [magic_report $magic $top]
    set k [kl::parse $lyrdb]
    set counts [inst_counts $inst]
    set rings [rings_file $ringfile $top]
    set per [expected_counts $expected]
} err]} { cannot $top $err }
if {[dict get $k top] ne $top} { cannot $top "KLayout report $lyrdb is for top cell '[dict get $k top]'" }

# expected poly.11 count: the sum over the instances
set want 0
dict for {c n} $counts {
    if {![dict exists $per $c]} { cannot $top "cell $c has no row in $expected" }
    incr want [expr {$n * [dict get $per $c]}]
}
# the ring list was made from the same layout: its instances must be
# those of the instance list
set seen [dict create]
dict for {id c} [dict get $rings insts] { dict incr seen $c }
if {[lsort -stride 2 $seen] ne [lsort -stride 2 $counts]} {
    cannot $top "the ring list $ringfile places [lsort -stride 2 $seen], the instance list $inst [lsort -stride 2 $counts]"
}
set problems {}
set rules [dict get $m rules]
set got 0
if {[dict exists $rules poly.11]} { set got [dict get $rules poly.11] }
if {$got != $want} { lappend problems "magic poly.11 $got, expected $want" }

# each poly.11 box on an ELT ring; the count per instance
set oninst [dict create]
set off {}
set boxes {}
if {[dict exists $m boxes poly.11]} { set boxes [dict get $m boxes poly.11] }
foreach box $boxes {
    lassign [place_box $box $rings] g why
    if {$g eq ""} { lappend off "$box $why"; continue }
    dict incr oninst [dict get $rings gates $g inst]
}
if {[llength $off]} {
    set more [expr {[llength $off] > 3 ? " and [expr {[llength $off] - 3}] more" : ""}]
    lappend problems "[llength $off] magic poly.11 boxes lie on no ELT ring: box [join [lrange $off 0 2] {; box }]$more"
}
set wrong {}
dict for {id c} [dict get $rings insts] {
    set n 0
    if {[dict exists $oninst $id]} { set n [dict get $oninst $id] }
    if {$n != [dict get $per $c]} {
        lappend wrong "instance $id ($c at [dict get $rings where $id]) $n of [dict get $per $c]"
    }
}
if {[llength $wrong]} {
    set more [expr {[llength $wrong] > 3 ? " and [expr {[llength $wrong] - 3}] more" : ""}]
    lappend problems "magic poly.11 on the ELT rings per instance: [join [lrange $wrong 0 2] {, }]$more"
}
dict for {rule n} $rules {
    if {$rule eq "poly.11"} continue
    lappend problems "magic $rule $n ('[dict get $m texts $rule]', first at [lindex [dict get $m boxes $rule] 0] um)"
}
# Magic's tile count is only a cross-check: it must agree on whether
# there are errors at all
set total [dict get $m total]
set ct [dict get $m count_total]
if {($total == 0) != ($ct == 0)} {
    lappend problems "magic counts disagree: [dict get $m total] error boxes, `drc list count total` $ct"
}
dict for {rule n} [dict get $k rules] {
    lappend problems "klayout $rule $n (first at [dict get $k first $rule])"
}
set ninst [dict size [dict get $rings insts]]
set info "magic poly.11 $got of $want expected"
if {$want > 0} {
    append info ", each on an ELT ring, the listed count on each of $ninst instances (not waived: on the unmet list, §5.4)"
}
append info ", magic other 0, klayout items [dict get $k items]; magic drc [dict get $m seconds] s"
if {[llength $problems]} {
    puts "drc\t$top\tfail\t[join $problems {; }]; magic poly.11 $got of $want expected, klayout items [dict get $k items]"
    exit 1
}
puts "drc\t$top\tpass\t$info"
exit 0
