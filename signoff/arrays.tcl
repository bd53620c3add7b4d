# DRC arrays (Gaddra specification §9.1), tiled by script in Magic Tcl.
#
#   GAD_ARRAY=context GAD_CELL=<cell> GAD_LIB=<build dir> GAD_OUT=<dir> \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc signoff/arrays.tcl
#   GAD_ARRAY=abut GAD_CELLS="<cell> <cell> ..." GAD_LIB=<build dir> GAD_OUT=<dir> magic ... signoff/arrays.tcl
#
# context: the cell placed between two gad_gr, in a top cell ctx_<cell>.
# abut:    a top cell "abut" of five rows that share rails, with the cells
#          in all four orientations of Gaddra specification §2.5 (DEF
#          names: N; FN, flipped left to right; FS, flipped about the x
#          axis; S, turned 180 degrees).  A placer puts N and FN in one
#          kind of row and FS and S in the mirrored rows, so:
#            U  = a closed walk through the complete directed graph, with
#                 a loop at each node, whose nodes are every cell in N and
#                 in FN (an Eulerian circuit, from and back to gad_gr N):
#                 every ordered pair of (cell, orientation) nodes -- a cell
#                 beside itself and beside every other cell, in each
#                 left-right order and each pair of orientations -- stands
#                 side by side exactly once;
#            U' = U with N turned to FS and FN to S: the same for the
#                 mirrored rows.
#            row  0, y from 0 to h, U;
#            row +1, y from h to 2h, U': every cell under its own mirror
#                    image across the VVDD rail at h;
#            row -1, y from -h to 0, U': every cell over its own mirror
#                    image across the VGND rail at 0;
#            row +2, y from 2h to 3h, U reversed: cells over other cells
#                    across the VGND rail at 2h;
#            row -2, y from -2h to -h, U reversed: cells under other cells
#                    across the VVDD rail at -h.
# Cells are read from <build dir>/<cell>/<cell>.mag; each cell's width is
# its abutment box (Magic's FIXED_BBOX, written by cells/draw.tcl), and
# its height must equal the library's cell height (tech/figures.tcl).
# Writes <dir>/<top>.mag, <dir>/<top>.gds and <dir>/<top>.inst: the
# instance count per cell ("inst<TAB>cell<TAB>count"), which the DRC
# verdict uses to turn the per-instance poly.11 count into the expected
# count of the whole array, and one line per instance
# ("place<TAB>cell<TAB>x<TAB>y<TAB>orientation<TAB>w<TAB>h", microns: as in
# DEF, x y is the lower left corner of the placed abutment box w x h),
# from which signoff/tile_gds.py rebuilds the array for KLayout.
# make -j runs several Magic processes on the same .mag files; with file
# locking on, each later one opens a cell read-only, and Magic's `lef write`
# of a read-only cell leaves out the LEF header (seen on gad_gr under
# `make -j8 --shuffle=1 signoff`).  These runs save only their own outputs.
locking disable
set gad_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $gad_root tech figures.tcl]

namespace eval arr {
    variable scale 0   ;# Magic internal units per micron
    variable width     ;# cell -> width in internal units
    array set width {}
    variable count     ;# cell -> number of instances placed
    array set count {}
    variable placed {} ;# one "cell x y orientation" per instance (microns)
}

proc arr::die {msg} { puts stderr "arrays.tcl: $msg"; exit 1 }

# arr::euler nodes first -> sequence visiting every ordered pair of the
# nodes once (Hierholzer's algorithm on the complete digraph with loops).
proc arr::euler {nodes first} {
    foreach a $nodes { set out_edges($a) $nodes }
    set stack [list $first]
    set path {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {[llength $out_edges($v)]} {
            set w [lindex $out_edges($v) 0]
            set out_edges($v) [lrange $out_edges($v) 1 end]
            lappend stack $w
        } else {
            lappend path $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $path]
}

# arr::readcell cell libdir -- load one cell and record its width
proc arr::readcell {cell libdir} {
    variable scale; variable width
    set dir [file join $libdir $cell]
    if {![file exists [file join $dir $cell.mag]]} { die "no layout [file join $dir $cell.mag]" }
    addpath $dir
    load $cell
    set fb [property FIXED_BBOX]
    if {[llength $fb] != 4} { die "$cell has no abutment box (FIXED_BBOX), got '$fb'" }
    lassign $fb x1 y1 x2 y2
    set h [expr {round([gad::F cell_height] * $scale)}]
    if {$x1 != 0 || $y1 != 0 || $y2 != $h || $x2 <= 0} {
        die "$cell abutment box $fb is not 0 0 w $h (cell height [gad::F cell_height] um)"
    }
    set width($cell) $x2
}

# Magic's getcell transform for each orientation, and the point of the
# child (in units of its width w and height h) that lands on the lower
# left corner of the placed abutment box
array set arr::transform {N {} FN h FS v S 180}
array set arr::refpoint  {N {0 0} FN {1 0} FS {0 1} S {1 1}}

# arr::place cell x y orient -- one instance, the lower left corner of its
# placed abutment box at (x, y), internal units
proc arr::place {cell x y orient} {
    variable count; variable placed; variable scale; variable width
    variable transform; variable refpoint
    if {![info exists transform($orient)]} { die "unknown orientation $orient" }
    set h [expr {round([gad::F cell_height] * $scale)}]
    lassign $refpoint($orient) fx fy
    set cx [expr {$fx * $width($cell)}]
    set cy [expr {$fy * $h}]
    getcell $cell {*}$transform($orient) child $cx $cy parent $x $y
    incr count($cell)
    lappend placed [list $cell [expr {double($x) / $scale}] [expr {double($y) / $scale}] $orient \
                        [expr {double($width($cell)) / $scale}] [expr {double($h) / $scale}]]
}

# arr::row nodes y -> row width (internal units); each node is cell:orient
proc arr::row {nodes y} {
    variable width
    set x 0
    foreach n $nodes {
        lassign [split $n :] c o
        place $c $x $y $o
        incr x $width($c)
    }
    return $x
}

foreach v {GAD_ARRAY GAD_LIB GAD_OUT} {
    if {![info exists env($v)]} { arr::die "set $v" }
}
set kind $env(GAD_ARRAY)
set libdir [file normalize $env(GAD_LIB)]
set outdir [file normalize $env(GAD_OUT)]
switch -- $kind {
    context {
        if {![info exists env(GAD_CELL)]} { arr::die "set GAD_CELL" }
        set cells [list $env(GAD_CELL)]
        if {"gad_gr" ni $cells} { lappend cells gad_gr }
        set top ctx_$env(GAD_CELL)
    }
    abut {
        if {![info exists env(GAD_CELLS)] || [llength $env(GAD_CELLS)] == 0} { arr::die "set GAD_CELLS" }
        set cells [lsort -unique $env(GAD_CELLS)]
        if {"gad_gr" ni $cells} { arr::die "the abutment array needs gad_gr among GAD_CELLS" }
        set top abut
    }
    default { arr::die "GAD_ARRAY must be context or abut, got '$kind'" }
}

if {[catch {
    snap internal
    box 0 0 1um 1um
    set arr::scale [lindex [box values] 2]
    if {$arr::scale <= 0} { error "cannot read Magic's internal scale" }
    foreach c $cells { arr::readcell $c $libdir }
    file mkdir $outdir
    foreach ext {mag gds inst} { file delete -force [file join $outdir $top.$ext] }
    load $top
    if {[llength [cellname list children $top]]} { error "top cell $top is not new" }
    box 0 0 0 0
    set h [expr {round([gad::F cell_height] * $arr::scale)}]
    if {$kind eq "context"} {
        arr::row [list gad_gr:N $env(GAD_CELL):N gad_gr:N] 0
    } else {
        set nodes {}
        foreach c $cells { lappend nodes $c:N $c:FN }
        set up [arr::euler $nodes gad_gr:N]
        set n [llength $nodes]
        if {[llength $up] != $n * $n + 1} { error "sequence $up does not hold all $n x $n pairs" }
        set down [string map {:N :FS :FN :S} $up]
        set w0 [arr::row $up 0]
        set w1 [arr::row $down $h]
        set w2 [arr::row $down [expr {-$h}]]
        set w3 [arr::row [lreverse $up] [expr {2 * $h}]]
        set w4 [arr::row [lreverse $up] [expr {-2 * $h}]]
        if {[llength [lsort -unique [list $w0 $w1 $w2 $w3 $w4]]] != 1} {
            error "rows of unequal width $w0 $w1 $w2 $w3 $w4"
        }
    }
    # save from inside the output folder: `save dir/name` would rename the
    # top cell to "dir/name", and the GDS would carry that name
    select top cell
    set here [pwd]
    cd $outdir
    save $top
    gds write $top.gds
    cd $here
    set f [open [file join $outdir $top.inst] w]
    puts $f "# instances of $top written by signoff/arrays.tcl ($kind)"
    foreach c [lsort [array names arr::count]] { puts $f "inst\t$c\t$arr::count($c)" }
    foreach p $arr::placed { puts $f "place\t[join $p \t]" }
    close $f
} err]} {
    arr::die $err
}
foreach ext {mag gds inst} {
    if {![file exists [file join $outdir $top.$ext]]} { arr::die "did not write $top.$ext" }
}
quit -noprompt
