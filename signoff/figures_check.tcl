#!/usr/bin/env tclsh
# Figures check (Gaddra specification §3): the figures of tech/figures.tcl
# against what signoff/measure.py reads off the drawn cell.
#   tclsh signoff/figures_check.tcl CELL MEASURED.txt
# Prints "figures<TAB>CELL<TAB>pass|fail<TAB>reason"; exit 0 only on pass.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
source [file join $root tech figures.tcl]
source [file join $root elt elt.tcl]
# draw::top_strip_x (procedures only: nothing is drawn when sourced)
source [file join $root cells draw.tcl]

namespace eval figcheck {
    variable tol 0.0005
    # what a router puts on a pin at a horizontal track, by pin layer: on
    # li1 an mcon (0.17 um, ct.1), on met1 a met1 track wire (0.14 um, m1.1)
    variable access {li1 0.17 met1 0.14}
    variable power {VGND VVDD VDD}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# figcheck::signal_pins CELL -> the CDL's ports less the supplies
proc figcheck::signal_pins {cell} {
    variable power
    variable root
    set ports [gad::subckt_ports [file join $root cells $cell $cell.cdl] $cell]
    return [lmap p $ports { if {$p in $power} continue; set p }]
}

# figcheck::whole X -> X is a whole number (to the measuring tolerance)
proc figcheck::whole {x} { return [expr {abs($x - round($x)) < 1e-6}] }

# figcheck::parse TEXT -> dict name value; every line must be "name value"
proc figcheck::parse {text} {
    set d [dict create]
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2} { error "unparsed measurement line: '$line'" }
        lassign $line k v
        if {$v eq "missing"} { error "measurement $k is missing on the layout" }
        dict set d $k $v
    }
    if {[dict size $d] == 0} { error "no measurements" }
    return $d
}

# figcheck::compare CELL MEASURED -> list of problems (empty on pass)
# What each cell must show: every cell the height, slice pitch, rails and
# the li1 under them, the horizontal tracks (from the rails), the met2
# strip, n-well and well-tap figures, and no areaid.standardc (§2.3);
# logic cells also the ELT, guard ring and pfet figures; every signal pin
# (the CDL's ports less VGND VVDD VDD) its layer, its vertical track and
# a horizontal track on which a router's access fits inside its pin shape.
proc figcheck::compare {cell m} {
    variable tol
    set problems {}
    set eq {
        cell_height cell_height  cell_height_bbox cell_height  slice_pitch slice_pitch
        rail_width rail_width  rail_width_top rail_width
        li_rail_width li_rail_width  li_rail_width_top li_rail_width
        vdd_m2_y vdd_m2_y  vdd_m2_width vdd_m2_width
        nwell_y nwell_y  ntap_y ntap_y  ntap_h ntap_h  gr_top gr_top
    }
    if {$cell ne "gad_gr"} {
        lappend eq gr_width gr_width  gr_pitch gr_pitch  elt_l elt_l  elt_arm elt_arm \
                   elt_src elt_src  pfet_l pfet_l  pdiff_y pdiff_y
    }
    if {$cell eq "gad_inv_x1"} {
        lappend eq elt_din elt_din_x1  elt_din_h elt_din_x1  elt_outer elt_ring_x1
    }
    foreach {meas fig} $eq {
        if {![dict exists $m $meas]} { lappend problems "$meas not measured"; continue }
        set v [dict get $m $meas]
        if {![string is double -strict $v]} { lappend problems "$meas = '$v' is not a number"; continue }
        if {abs($v - [gad::F $fig]) > $tol} {
            lappend problems "$meas = $v on the layout, figure $fig = [gad::F $fig]"
        }
    }
    # the cell width is a whole number of sites
    if {![dict exists $m cell_width]} { lappend problems "cell_width not measured" } else {
        set n [expr {[dict get $m cell_width] / [gad::F site_width]}]
        if {abs($n - round($n)) > 1e-6} { lappend problems "cell width [dict get $m cell_width] is not a whole number of sites" }
    }
    if {$cell ne "gad_gr"} {
        # least spacing: the layout may be wider, never narrower
        if {![dict exists $m gr_diff_space]} { lappend problems "gr_diff_space not measured" } elseif {
            [dict get $m gr_diff_space] < [gad::F gr_diff_space] - $tol} {
            lappend problems "ring-to-ELT spacing [dict get $m gr_diff_space] is below the figure [gad::F gr_diff_space]"
        }
        # the ring's top strip (RH.3): the end contacts where
        # draw::top_strip_x puts them for this width (gr_top_inset in from
        # both edges, or moved in by whole grid steps where the span does
        # not divide), neighbours no closer than gr_pitch, no farther than
        # gr_top_pitch
        set inset {}
        if {![dict exists $m cell_width]} {
            lappend problems "no cell width for the top strip's insets"
        } elseif {[catch {lindex [draw::top_strip_x [dict get $m cell_width]] 0} inset]} {
            lappend problems "draw::top_strip_x gives no top strip for the cell width: $inset"
            set inset {}
        }
        foreach meas {gr_top_inset gr_top_inset_right} {
            if {![dict exists $m $meas]} { lappend problems "$meas not measured" } elseif {
                $inset ne {} && abs([dict get $m $meas] - $inset) > $tol} {
                lappend problems "$meas = [dict get $m $meas] on the layout, draw::top_strip_x puts it at $inset for a [dict get $m cell_width] um cell (figure gr_top_inset = [gad::F gr_top_inset])"
            }
        }
        if {![dict exists $m gr_top_gap_max]} { lappend problems "gr_top_gap_max not measured" } elseif {
            [dict get $m gr_top_gap_max] > [gad::F gr_top_pitch] + $tol} {
            lappend problems "top-strip contact gap [dict get $m gr_top_gap_max] is over gr_top_pitch [gad::F gr_top_pitch]"
        }
        if {![dict exists $m gr_top_gap_min]} { lappend problems "gr_top_gap_min not measured" } elseif {
            [dict get $m gr_top_gap_min] < [gad::F gr_pitch] - $tol} {
            lappend problems "top-strip contact gap [dict get $m gr_top_gap_min] is below gr_pitch [gad::F gr_pitch]"
        }
        if {![dict exists $m elt_din]} { lappend problems "elt_din not measured" } elseif {
            [dict get $m elt_din] < [gad::F elt_din_min] - $tol} {
            lappend problems "ELT opening [dict get $m elt_din] is below elt_din_min [gad::F elt_din_min]"
        }
    }
    # horizontal (met1) tracks, from the rails: the tracks lie at
    # track_y_offset + k * track_y_pitch above the cell's bottom edge, and a
    # row mirrored across a shared rail keeps them only when each rail
    # centre is on a track or midway between two
    set yp [gad::F track_y_pitch]
    set yo [gad::F track_y_offset]
    foreach r {rail_y_bottom rail_y_top} {
        if {![dict exists $m $r]} { lappend problems "$r not measured"; continue }
        set k [expr {([dict get $m $r] - $yo) / ($yp / 2.0)}]
        if {abs($k - round($k)) * $yp / 2.0 > $tol} {
            lappend problems "$r = [dict get $m $r] is neither on a horizontal track nor midway between two (track_y_offset $yo, track_y_pitch $yp)"
        }
    }
    # §2.3: no areaid.standardc drawn
    if {![dict exists $m areaid_standardc]} { lappend problems "areaid_standardc not counted" } elseif {
        ![string is integer -strict [dict get $m areaid_standardc]]} {
        lappend problems "areaid_standardc = '[dict get $m areaid_standardc]' is not a count"
    } elseif {[dict get $m areaid_standardc] != 0} {
        lappend problems "[dict get $m areaid_standardc] shapes of areaid.standardc (81/4) drawn (§2.3: none)"
    }
    # signal pins
    variable access
    if {[catch {figcheck::signal_pins $cell} pins]} { lappend problems "no port list: $pins"; set pins {} }
    foreach pin $pins {
        if {![dict exists $m pin_${pin}_layer]} { lappend problems "pin $pin not found on the layout"; continue }
        if {[dict get $m pin_${pin}_layer] ne [gad::F pin_layer]} {
            lappend problems "pin $pin is on [dict get $m pin_${pin}_layer], not [gad::F pin_layer]"
        }
        if {![dict exists $m pin_${pin}_x]} { lappend problems "pin $pin position not measured"; continue }
        set k [expr {([dict get $m pin_${pin}_x] - [gad::F track_x_offset]) / [gad::F track_x_pitch]}]
        if {abs($k - round($k)) * [gad::F track_x_pitch] > $tol} {
            lappend problems "pin $pin at x=[dict get $m pin_${pin}_x] is off the vertical tracks"
        }
        # the router's access on a horizontal track (an mcon on li1, a
        # track wire on met1) fits inside the pin shape; a pin on another
        # layer has already failed above
        set layer [dict get $m pin_${pin}_layer]
        if {![dict exists $access $layer]} continue
        if {![dict exists $m pin_${pin}_y1] || ![dict exists $m pin_${pin}_y2]} {
            lappend problems "pin $pin shape extent not measured"; continue
        }
        set y1 [dict get $m pin_${pin}_y1]
        set y2 [dict get $m pin_${pin}_y2]
        set h [expr {[dict get $access $layer] / 2.0}]
        set kmin [expr {int(ceil(($y1 + $h - $yo) / $yp - 1e-6))}]
        set kmax [expr {int(floor(($y2 - $h - $yo) / $yp + 1e-6))}]
        if {$kmax < $kmin} {
            lappend problems "pin $pin (y $y1 to $y2) holds no [dict get $access $layer] um $layer access on a horizontal track"
        }
    }
    return $problems
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} { gad::fail figures "usage: figures_check.tcl CELL MEASURED.txt" }
    lassign $argv cell file
    if {![file exists $file]} { gad::fail figures "$cell: no measurement file $file" }
    set f [open $file]; set text [read $f]; close $f
    if {[catch {figcheck::parse $text} m]} { gad::verdict_report figures $cell fail $m }
    set p [figcheck::compare $cell $m]
    if {[llength $p]} { gad::verdict_report figures $cell fail [join $p "; "] }
    gad::verdict_report figures $cell pass "[dict size $m] measurements read; every check against tech/figures.tcl passes"
}
