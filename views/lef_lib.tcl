#!/usr/bin/env tclsh
# The library LEF (Gaddra specification §9.4, §10): the project's site and
# one macro per cell, from Magic's per-cell LEFs (views/lef_magic.tcl).
#   tclsh views/lef_lib.tcl OUT.lef TECH.tlef CELL.magic.lef ...
# What this step adds to Magic's output:
#   - SITE gad_site, CLASS CORE, site_width x cell_height (tech/figures.tcl);
#   - per macro CLASS (table below), SYMMETRY X Y, SITE gad_site;
#   - SHAPE ABUTMENT on each power or ground pin that spans the whole
#     cell width, so that it joins its neighbours' by abutment;
#   - Magic's obsolete NOWIREEXTENSIONATPIN line is left out;
#   - only the technology's routing layers (li1, met1, ...) are kept: the
#     nwell that Magic lists under VDD is left out;
#   - sites, macros and pins in name order, rectangles in layer order then
#     by coordinates, so that the file depends on the layout alone;
#   - a header of "#" comment lines that says how the file was made and
#     states that total-dose behaviour was not simulated (Gaddra
#     specification §1.3).
# It refuses (exit 1) a macro whose origin is not 0 0, whose size is not
# a whole number of sites wide and one cell high, or a coordinate off the
# technology's manufacturing grid.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tech figures.tcl]
source [file join $here lef.tcl]

# Symmetry (Gaddra specification §2.5): rows alternate N and FS (cells
# flipped about the x axis in every other row, sharing the VGND or VVDD
# rail), and placers also flip cells left to right (FN, and S in the
# mirrored rows; OpenROAD's detailed placement does so to shorten wires).
# The abutment array of signoff/arrays.tcl places every cell beside
# itself and every other cell in N, FN, FS and S, in both left-right
# orders, with mirrored rows; `make signoff-drc` runs Magic drc(full) and
# the kit's KLayout deck on it, and its verdict passes only with no error
# but the listed poly.11 marks, each on an ELT ring.  So X and Y.
set site_name gad_site
set symmetry  {X Y}
# LEF CLASS per cell; a cell not listed is CORE.
set classes [dict create gad_gr {CORE WELLTAP}]

proc die {msg} { puts stderr "lef_lib.tcl: $msg"; exit 1 }

if {[llength $argv] < 3} { die "usage: lef_lib.tcl OUT.lef TECH.tlef CELL.magic.lef ..." }
set out  [lindex $argv 0]
set tlef [lindex $argv 1]
set ins  [lrange $argv 2 end]

if {[catch {
    set u [lef::tech_units $tlef]
    set dbu  [dict get $u dbu]
    set grid [dict get $u grid]
    set routing [lef::routing_layers $tlef]
} err]} { die $err }

set site_w [lef::num [gad::F site_width] $dbu]
set cell_h [lef::num [gad::F cell_height] $dbu]

proc on_grid {r grid what} {
    foreach v [lrange $r 1 end] {
        if {$v % $grid != 0} { die "$what: coordinate [lef::fmt $v $::dbu] is off the manufacturing grid" }
    }
}

set lib [dict create header {} sites {} macros {}]
dict set lib sites $site_name [dict create class CORE symmetry $symmetry size [list $site_w $cell_h]]

foreach in $ins {
    if {[catch {lef::parse $in $dbu} mlib]} { die $mlib }
    set names [dict keys [dict get $mlib macros]]
    if {[llength $names] != 1} { die "$in: expected one MACRO, found [llength $names]" }
    # NOWIREEXTENSIONATPIN is obsolete since LEF 5.6 (OpenROAD warns): left out
    set header [lsearch -all -inline -not -glob [dict get $mlib header] NOWIREEXTENSIONATPIN*]
    if {[dict get $lib header] eq {}} { dict set lib header $header }
    if {[dict get $lib header] ne $header} { die "$in: header differs from the other cells' ($header)" }
    set cell [lindex $names 0]
    set m [dict get $mlib macros $cell]
    lassign [dict get $m origin] ox oy
    if {$ox != 0 || $oy != 0} { die "$cell: ORIGIN is not 0 0" }
    lassign [dict get $m size] w h
    if {$h != $cell_h} { die "$cell: height [lef::fmt $h $dbu] is not the cell height [gad::F cell_height]" }
    if {$w <= 0 || $w % $site_w != 0} { die "$cell: width [lef::fmt $w $dbu] is not a whole number of sites" }
    if {[dict get $m foreign] ne $cell} { die "$cell: FOREIGN is [dict get $m foreign]" }
    set class CORE
    if {[dict exists $classes $cell]} { set class [dict get $classes $cell] }
    set new [lef::new_macro]
    dict set new class $class
    dict set new foreign $cell
    dict set new origin {0 0}
    dict set new size [list $w $h]
    dict set new symmetry $symmetry
    dict set new site $site_name
    dict for {pname p} [dict get $m pins] {
        set keep {}
        foreach r [dict get $p rects] {
            if {[lindex $r 0] in $routing} { on_grid $r $grid "$cell/$pname"; lappend keep $r }
        }
        if {![llength $keep]} { die "$cell/$pname: no rectangle on a routing layer" }
        set np [lef::new_pin]
        dict set np direction [dict get $p direction]
        dict set np use [dict get $p use]
        dict set np antenna [dict get $p antenna]
        if {[dict get $p direction] eq {} || [dict get $p use] eq {}} { die "$cell/$pname: no DIRECTION or USE" }
        if {[dict get $p use] in {POWER GROUND}} {
            foreach r $keep {
                if {[lindex $r 1] <= 0 && [lindex $r 3] >= $w} { dict set np shape ABUTMENT }
            }
        }
        dict set np rects [lef::sort_rects $keep $routing]
        dict set new pins $pname $np
    }
    set obs {}
    foreach r [dict get $m obs] {
        if {[lindex $r 0] in $routing} { on_grid $r $grid "$cell/OBS"; lappend obs $r }
    }
    dict set new obs [lef::sort_rects $obs $routing]
    if {[dict exists $lib macros $cell]} { die "$cell given twice" }
    dict set lib macros $cell $new
}

set comment "Gaddra library LEF: site $site_name and every cell (Gaddra specification \u00a79.4).
GENERATED FILE, do not edit.  Regenerate with `make lef-update`
(views/views.mk: Magic `lef write -toplayer` per cell, then views/lef_lib.tcl).
Read it after the kit's technology LEF [file tail $tlef],
whose units it uses (DATABASE MICRONS $dbu, MANUFACTURINGGRID [lef::fmt $grid $dbu]).
No radiation or silicon results are claimed; total-dose behaviour was not simulated."
set text [lef::text $lib $dbu $comment]
# the written text must parse back to the same library
set tmp $out.tmp
set f [open $tmp w]
fconfigure $f -translation lf -encoding utf-8
puts -nonewline $f $text
close $f
if {[catch {lef::parse $tmp $dbu} back]} { file delete $tmp; die "written LEF does not parse: $back" }
file rename -force $tmp $out
puts "lef_lib: wrote $out ([llength [dict keys [dict get $lib macros]]] macros)"
