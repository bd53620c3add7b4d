# Placement of the routed block (Gaddra specification §10): global and
# detailed placement, I/O pins, and gad_gr in every gap that is left, so
# that each row is one unbroken run of cells (the cells' guard rings,
# n-wells and met2 VDD strips join by abutment; a gap narrower than the
# tap spacing rule between two guard-ring strips would be a DRC error).
# Flips follow the LEF (Gaddra specification §2.5): optimize_mirroring,
# which OpenROAD-flow-scripts runs after detailed placement, mirrors cells
# left to right (FN, S) without looking at SYMMETRY, so it runs only when
# every cell of the library declares SYMMETRY Y, and is not run otherwise.
# block/orient_check.tcl checks the result either way.
#   openroad -exit block/place.tcl   (environment from block/block.mk)
# Input BLK_IN (floorplan .odb), output BLK_OUT (.odb).
source [file join [file dirname [file normalize [info script]]] config.tcl]

read_db [blk::need_file [blk::env BLK_IN]]
set out [blk::env BLK_OUT]

global_placement -skip_io -density [blk::C place_density]
place_pins -hor_layers [blk::C io_hor_layer] -ver_layers [blk::C io_ver_layer]
global_placement -density [blk::C place_density]
detailed_placement
set no_y {}
foreach lib [[ord::get_db] getLibs] {
    foreach m [$lib getMasters] { if {![$m getSymmetryY]} { lappend no_y [$m getName] } }
}
if {[llength $no_y]} {
    puts "place: optimize_mirroring not run: no SYMMETRY Y in the LEF of [join [lsort $no_y] {, }]"
} else {
    optimize_mirroring
    puts "place: optimize_mirroring run: every cell declares SYMMETRY Y"
}
filler_placement gad_gr -prefix FILL_
# the fillers' supply pins, by the global connections made in the floorplan
global_connect
check_placement -verbose

# every site of every row must now hold a cell
set block [ord::get_db_block]
set used 0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    incr used [expr {[$m getWidth] * [$m getHeight]}]
}
set rows 0
foreach row [$block getRows] {
    set bb [$row getBBox]
    incr rows [expr {([$bb xMax] - [$bb xMin]) * ([$bb yMax] - [$bb yMin])}]
}
if {$used != $rows} { error "place: cells cover $used of $rows dbu^2 of the rows: a gap is left" }
write_db $out
puts "place: [llength [$block getInsts]] instances, rows fully covered, wrote $out"
