# Orientation check of the routed block (Gaddra specification §2.5), on
# the routed database: every instance sits in a row, and its orientation
# is one that its row and its cell's LEF SYMMETRY allow.
#   - A row is N or FS (R0 or MX); an instance takes its row's
#     orientation, or that orientation mirrored left to right (FN in an
#     N row, S in an FS row).
#   - FS needs SYMMETRY X, FN needs SYMMETRY Y, S needs both; N needs none.
#   So with SYMMETRY X only N and FS are allowed; with SYMMETRY X Y also
#   FN and S.
# OpenROAD's check_placement does not look at SYMMETRY (optimize_mirroring
# mirrored a SYMMETRY X cell to FN and check_placement said nothing), so
# this is the project's own check.
#   openroad -exit block/orient_check.tcl   (environment from block/block.mk)
# Input BLK_IN (routed .odb).  Prints one line
#   orient<TAB>block<TAB>pass|fail<TAB>reason
# and exits 0 on pass, 1 on fail, 2 when it cannot run.
source [file join [file dirname [file normalize [info script]]] config.tcl]

proc verdict {result reason} {
    puts "orient\tblock\t$result\t$reason"
    exit [expr {$result eq "pass" ? 0 : 1}]
}
proc cannot {reason} { puts "orient\t-\tfail\tcannot run: $reason"; exit 2 }
if {[catch {read_db [blk::need_file [blk::env BLK_IN]]} err]} { cannot $err }
set block [ord::get_db_block]
if {$block eq "NULL" || $block eq ""} { cannot "no block in the database" }

# LEF/DEF names of OpenDB's orientations
set lefname [dict create R0 N MX FS MY FN R180 S R90 W MXR90 FW R270 E MYR90 FE]
# the symmetry each orientation needs, and the left-right mirror of each row orientation
set needs [dict create R0 {} MX {X} MY {Y} R180 {X Y}]
set mirror [dict create R0 MY MX R180]

set rows {}
foreach row [$block getRows] {
    set o [$row getOrient]
    if {![dict exists $mirror $o]} { cannot "row [$row getName] is [dict get $lefname $o], not N or FS" }
    set bb [$row getBBox]
    lappend rows [list [$row getName] $o [$bb xMin] [$bb yMin] [$bb xMax]]
}
if {![llength $rows]} { cannot "no rows" }

set problems {}
set counts [dict create]
set syms [dict create]
set n 0
foreach inst [$block getInsts] {
    incr n
    set m [$inst getMaster]
    set cell [$m getName]
    set sym {}
    if {[$m getSymmetryX]} { lappend sym X }
    if {[$m getSymmetryY]} { lappend sym Y }
    if {[$m getSymmetryR90]} { lappend sym R90 }
    dict set syms $cell $sym
    set o [$inst getOrient]
    set on [dict get $lefname $o]
    dict incr counts $on
    set bb [$inst getBBox]
    set row {}
    foreach r $rows {
        lassign $r rname ro rx0 ry0 rx1
        if {[$bb yMin] == $ry0 && [$bb xMin] >= $rx0 && [$bb xMax] <= $rx1} { set row $r; break }
    }
    if {$row eq {}} {
        lappend problems "$cell [$inst getName] ($on) is in no row"
        continue
    }
    lassign $row rname ro
    set allowed [list $ro [dict get $mirror $ro]]
    if {[lsearch -exact $allowed $o] < 0} {
        lappend problems "$cell [$inst getName] is $on in row $rname ([dict get $lefname $ro])"
        continue
    }
    foreach s [dict get $needs $o] {
        if {[lsearch -exact $sym $s] < 0} {
            lappend problems "$cell [$inst getName] is $on in row $rname ([dict get $lefname $ro]), which SYMMETRY [expr {$sym eq {} ? {(none)} : [join $sym { }]}] does not allow"
            break
        }
    }
}
if {$n == 0} { cannot "no instances" }
set used [join [lmap o [lsort [dict keys $counts]] {string cat $o " " [dict get $counts $o]}] ", "]
set sym [join [lmap c [lsort [dict keys $syms]] {string cat $c " SYMMETRY " [join [dict get $syms $c] " "]}] ", "]
if {[llength $problems]} {
    set more [expr {[llength $problems] > 3 ? ", ..." : ""}]
    verdict fail "[llength $problems] of $n instances in an orientation not allowed: [join [lrange $problems 0 2] {; }]$more ($used; $sym)"
}
verdict pass "$n instances in [llength $rows] rows, each in an orientation its row and SYMMETRY allow ($used; $sym)"
