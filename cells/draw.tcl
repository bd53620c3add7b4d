# Drawing procedures shared by the Gaddra cell scripts (Magic Tcl).
# Coordinates are microns from the cell's lower-left corner; layer names
# are Magic's sky130A names (ndiff, pdiff, psd/nsd taps, poly, li, m1, m2,
# and the contacts pc, ndc, pdc, psc, nsc, mcon, via1).
# Each procedure saves and restores the box, so the caller's state is kept.

set gad_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $gad_root tech figures.tcl]
source [file join $gad_root elt elt.tcl]

namespace eval draw {
    variable cut 0.17   ;# licon and mcon side (licon.1, ct.1)
    variable via 0.15   ;# via1 side (via.1a)
}

proc draw::um {v} { return "[format %.3f $v]um" }

# draw::rect layer x1 y1 x2 y2 -- paint one rectangle
proc draw::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "draw::rect: empty $layer box ($x1 $y1 $x2 $y2)"
    }
    set saved [box values]
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    box values {*}$saved
}

# draw::cut type cx cy ?side? -- one contact square centred on (cx, cy)
proc draw::cut {type cx cy {side {}}} {
    variable cut
    if {$side eq {}} { set side $cut }
    set h [expr {$side / 2.0}]
    rect $type [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
}

# draw::contacts_v type cx y1 y2 pitch -- a column of contacts centred on
# x=cx, the first at y1, then every pitch while the centre stays <= y2,
# with the li1 strip over them reaching 0.08 um past the end cuts (li.5).
# Returns the centre of the last cut.
proc draw::contacts_v {type cx y1 y2 pitch} {
    set n [expr {int(floor(($y2 - $y1) / $pitch + 1e-6)) + 1}]
    if {$n < 1} { error "draw::contacts_v: no room for a $type cut between $y1 and $y2" }
    for {set i 0} {$i < $n} {incr i} {
        set y [expr {$y1 + $i * $pitch}]
        cut $type $cx $y
    }
    rect li [expr {$cx - 0.085}] [expr {$y1 - 0.165}] [expr {$cx + 0.085}] [expr {$y + 0.165}]
    return $y
}

# draw::contacts_h type cy x1 x2 pitch -- the same along a row
proc draw::contacts_h {type cy x1 x2 pitch} {
    set n [expr {int(floor(($x2 - $x1) / $pitch + 1e-6)) + 1}]
    if {$n < 1} { error "draw::contacts_h: no room for a $type cut between $x1 and $x2" }
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x1 + $i * $pitch}]
        cut $type $x $cy
    }
    rect li [expr {$x1 - 0.165}] [expr {$cy - 0.085}] [expr {$x + 0.165}] [expr {$cy + 0.085}]
    return $x
}

# draw::li_pad cx cy -- li1 over one contact centred on (cx, cy): the cut's
# width, 0.08 um past it at both ends (li.5), 0.0561 um2 (li.6)
proc draw::li_pad {cx cy} {
    rect li [expr {$cx - 0.085}] [expr {$cy - 0.165}] [expr {$cx + 0.085}] [expr {$cy + 0.165}]
}

# draw::m1_jumper cx y1 y2 -- a vertical met1 link from li1 at (cx, y1) to
# li1 at (cx, y2): an mcon at each end, met1 0.03 um past the mcon on the
# long sides and 0.06 um past its ends (m1.4, m1.5).  Carries a signal
# across the guard ring's top strip, whose li1 belongs to VGND.  Returns
# the met1 box {x1 y1 x2 y2}.
proc draw::m1_jumper {cx y1 y2} {
    cut mcon $cx $y1
    cut mcon $cx $y2
    set b [list [expr {$cx - 0.115}] [expr {min($y1, $y2) - 0.145}] [expr {$cx + 0.115}] [expr {max($y1, $y2) + 0.145}]]
    rect m1 {*}$b
    return $b
}

# draw::elt_square cx cy din L -- the closed poly ring of a square ELT
# centred on (cx, cy): inner edge din, ring width (gate length) L, as four
# poly boxes.  The caller paints the diffusion under it and any exit arm.
# Returns the ring's outer half-side.
proc draw::elt_square {cx cy din L} {
    elt::check_positive din $din
    elt::check_positive L $L
    set ri [expr {$din / 2.0}]
    set ro [expr {$ri + $L}]
    rect poly [expr {$cx - $ro}] [expr {$cy - $ro}] [expr {$cx + $ro}] [expr {$cy - $ri}]
    rect poly [expr {$cx - $ro}] [expr {$cy + $ri}] [expr {$cx + $ro}] [expr {$cy + $ro}]
    rect poly [expr {$cx - $ro}] [expr {$cy - $ro}] [expr {$cx - $ri}] [expr {$cy + $ro}]
    rect poly [expr {$cx + $ri}] [expr {$cy - $ro}] [expr {$cx + $ro}] [expr {$cy + $ro}]
    return $ro
}

# draw::elt_source dx1 dy1 dx2 ytop ?mids? -- the contacts of an ELT
# island's outer diffusion (the source) from (dx1, dy1) to dx2: an ndc
# column up each side strip, centred elt_src/2 in from the edge, and one
# at each x of mids (the strips between the rings of an island that holds
# several), each from the bottom strip's centre to no higher than ytop at
# gr_pitch; along the bottom strip, a row between each two neighbouring
# columns where two pitches fit; li1 joining the bottom row and every
# column.  Returns the centres {sl sr sb}: left and right column x,
# bottom row y.
proc draw::elt_source {dx1 dy1 dx2 ytop {mids {}}} {
    set src [gad::F elt_src]
    set p   [gad::F gr_pitch]
    set sl [expr {$dx1 + $src / 2.0}]
    set sr [expr {$dx2 - $src / 2.0}]
    set sb [expr {$dy1 + $src / 2.0}]
    set cols [concat [list $sl] [lsort -real $mids] [list $sr]]
    foreach x $cols { contacts_v ndc $x $sb $ytop $p }
    foreach a [lrange $cols 0 end-1] b [lrange $cols 1 end] {
        if {$b - $a >= 2 * $p - 1e-9} {
            contacts_h ndc $sb [expr {$a + $p}] [expr {$b - $p}] $p
        }
    }
    rect li [expr {$sl - 0.085}] [expr {$sb - 0.085}] [expr {$sr + 0.085}] [expr {$sb + 0.085}]
    return [list $sl $sr $sb]
}

# draw::pin name layer x1 y1 x2 y2 index class use -- label a port on a shape
proc draw::pin {name layer x1 y1 x2 y2 index {class {}} {use {}}} {
    set saved [box values]
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make $index
    if {$class ne {}} { port class $class }
    if {$use ne {}} { port use $use }
    select clear
    box values {*}$saved
}

# draw::start name width -- open an empty cell of the library's height
proc draw::start {name width} {
    snap internal
    cellname rename (UNNAMED) $name
    load $name
    set h [gad::F cell_height]
    # The abutment box (Magic's FIXED_BBOX) is the placement outline.
    property FIXED_BBOX "0 0 [expr {round($width / 0.005)}] [expr {round($h / 0.005)}]"
}

# draw::rails width -- VGND (bottom) and VVDD (top) met1 rails with li1
# under them and mcons at the track pitch, and the met2 VDD strip (§2.4).
proc draw::rails {width} {
    set h  [gad::F cell_height]
    set rw [expr {[gad::F rail_width] / 2.0}]
    set lw [expr {[gad::F li_rail_width] / 2.0}]
    set p  [gad::F track_x_pitch]
    foreach y [list 0.0 $h] {
        rect m1 0 [expr {$y - $rw}] $width [expr {$y + $rw}]
        rect li 0 [expr {$y - $lw}] $width [expr {$y + $lw}]
        set n [expr {int(round($width / $p))}]
        for {set i 0} {$i < $n} {incr i} { cut mcon [expr {($i + 0.5) * $p}] $y }
    }
    set y1 [gad::F vdd_m2_y]
    rect m2 0 $y1 $width [expr {$y1 + [gad::F vdd_m2_width]}]
}

# draw::rail_pins width -- ports of the three supplies
proc draw::rail_pins {width first_index} {
    set h  [gad::F cell_height]
    set rw [expr {[gad::F rail_width] / 2.0}]
    set y1 [gad::F vdd_m2_y]
    pin VGND m1 0 [expr {-$rw}] $width $rw $first_index inout ground
    pin VVDD m1 0 [expr {$h - $rw}] $width [expr {$h + $rw}] [expr {$first_index + 1}] inout power
    pin VDD  m2 0 $y1 $width [expr {$y1 + [gad::F vdd_m2_width]}] [expr {$first_index + 2}] inout power
}

# draw::guard_ring width -- the p+ tap ring (§2.1, RH.3 of §5.5): bottom
# strip centred on the VGND rail, side strips centred on the cell's left
# and right edges (shared with the neighbours), top strip below the n-well.
# Every side is contacted to VGND through licon and li1:
#   * side strips: a psc column on each cell edge at gr_pitch, under an
#     li1 column that runs from the VGND li1 rail up to the top strip's li1;
#   * bottom strip: psc at the site pitch on the vertical tracks (under the
#     VGND li1 rail), so that the rows above and below (mirrored) put
#     theirs at the same places;
#   * top strip: psc evenly spread from gr_top_inset in from each cell edge
#     (clear of the side columns' top contacts), no closer than gr_pitch
#     and no farther apart than gr_top_pitch, under an li1 strip over the
#     whole strip that joins both edge columns.  Signals cross the top
#     strip on met1 (the cell scripts' jumpers), never on li1.
# Returns the x centres of the top strip's contacts.
proc draw::guard_ring {width} {
    set w   [gad::F gr_width]
    set hw  [expr {$w / 2.0}]
    set top [gad::F gr_top]
    set p   [gad::F gr_pitch]
    set lw  [expr {[gad::F li_rail_width] / 2.0}]
    rect psd [expr {-$hw}] [expr {-$hw}] [expr {$width + $hw}] $hw
    rect psd [expr {-$hw}] [expr {-$hw}] $hw $top
    rect psd [expr {$width - $hw}] [expr {-$hw}] [expr {$width + $hw}] $top
    rect psd [expr {-$hw}] [expr {$top - $w}] [expr {$width + $hw}] $top
    # side strips: contacts up both edges, li1 from the VGND li1 rail up
    # to the top strip's li1
    set ytop [expr {$top - $w}]
    set yc   [expr {$top - $hw}]
    foreach x [list 0.0 $width] {
        contacts_v psc $x $p $ytop $p
        rect li [expr {$x - $lw}] [expr {-$lw}] [expr {$x + $lw}] [expr {$yc + $lw}]
    }
    # bottom strip: contacts on the site grid
    set ox [gad::F track_x_offset]
    contacts_h psc 0.0 $ox [expr {$width - $ox}] [gad::F site_width]
    # top strip: contacts and the li1 strip over them, edge to edge
    set xs [top_strip_x $width]
    foreach x $xs { cut psc $x $yc }
    rect li [expr {-$lw}] [expr {$yc - $lw}] [expr {$width + $lw}] [expr {$yc + $lw}]
    return $xs
}

# draw::top_strip_x width -> x centres of the top strip's contacts: the
# most contacts that fit between the two end contacts at no less than
# gr_pitch (the licon pitch), spread evenly on the 0.005 um grid and
# mirror-symmetric, so that the cell flipped left to right puts them at the
# same places, with no gap over gr_top_pitch.  The end contacts sit
# gr_top_inset in from the cell edges (the least inset: licon.2 to the side
# columns' top contacts) when that spread fits; for a width where it does
# not (the span between them falls between what n gaps of gr_top_pitch and
# n + 1 gaps of gr_pitch cover), both move in together by the least whole
# number of grid steps that makes it fit, no farther than gr_top_pitch from
# the ring hole's corner (gr_width/2 in from the edge: RH.3's end rule).
# Fails when no inset in that range fits.
proc draw::top_strip_x {width} {
    set a0   [gad::F gr_top_inset]
    set amax [expr {[gad::F gr_width] / 2.0 + [gad::F gr_top_pitch]}]
    for {set k 0} {$a0 + 0.005 * $k <= $amax + 1e-9} {incr k} {
        set a [expr {$a0 + 0.005 * $k}]
        if {![catch {top_strip_spread $width $a} xs]} { return $xs }
        if {$k == 0} { set first $xs }
    }
    error [format "draw::top_strip_x: a %.3f um cell: no end-contact inset from %s to %.3f um gives gaps from gr_pitch %s to gr_top_pitch %s um (at gr_top_inset: %s)" \
               $width $a0 $amax [gad::F gr_pitch] [gad::F gr_top_pitch] $first]
}

# draw::top_strip_spread width a -> the top strip's contacts with the end
# contacts a in from the cell edges (draw::top_strip_x); fails when a gap
# lies outside gr_pitch .. gr_top_pitch
proc draw::top_strip_spread {width a} {
    set p    [gad::F gr_pitch]
    set pmax [gad::F gr_top_pitch]
    set span [expr {$width - 2.0 * $a}]
    if {$span < -1e-9} { error [format "a %.3f um cell has no room for a top-strip contact %.3f um in from each edge" $width $a] }
    set n [expr {int(floor($span / $p + 1e-6))}]
    if {$n == 0} {
        if {$span > 1e-9} { error [format "two contacts %.3f um apart are closer than gr_pitch %s um" $span $p] }
        return [list [format %.3f $a]]
    }
    set g 5   ;# the 0.005 um drawing grid (snap internal), in nm
    set total [expr {int(round($span * 1000))}]
    set xs {}
    for {set i 0} {$i <= $n} {incr i} {
        # round the i-th of n even divisions to the grid, mirror-symmetric
        set k [expr {$i <= $n / 2.0 ? $i : $n - $i}]
        set d [expr {int(round(double($total) * $k / $n / $g)) * $g}]
        set xnm [expr {$i <= $n / 2.0 ? $d : $total - $d}]
        lappend xs [format %.3f [expr {$a + $xnm / 1000.0}]]
    }
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        set gap [expr {$x2 - $x1}]
        if {$gap < $p - 1e-9 || $gap > $pmax + 1e-9} {
            error [format "top-strip contacts at %s and %s are %.3f um apart, outside gr_pitch %s .. gr_top_pitch %s um" $x1 $x2 $gap $p $pmax]
        }
    }
    return $xs
}

# draw::well_tap x1 x2 vx -- n+ tap in the n-well from x1 to x2, tied to
# the met2 VDD strip through li1, mcon, a met1 pad and one via1 at x=vx
# (§2.4: the well is biased from true VDD).
proc draw::well_tap {x1 x2 vx} {
    set y1 [gad::F ntap_y]
    set y2 [expr {$y1 + [gad::F ntap_h]}]
    set m2y1 [gad::F vdd_m2_y]
    set vy [expr {$m2y1 + [gad::F vdd_m2_width] / 2.0}]
    rect nsd $x1 $y1 $x2 $y2
    set cx [expr {($x1 + $x2) / 2.0}]
    cut nsc $cx $vy
    rect li [expr {$cx - 0.085}] [expr {$vy - 0.165}] [expr {$cx + 0.085}] [expr {$vy + 0.165}]
    cut mcon $cx $vy
    # met1 pad from the mcon to the via1; Magic's via1 is drawn as the
    # 0.26 um metal overlap and cuts one 0.15 um via inside it
    set mx1 [expr {min($cx - 0.115, $vx - 0.16)}]
    set mx2 [expr {max($cx + 0.115, $vx + 0.16)}]
    rect m1 $mx1 [expr {$vy - 0.16}] $mx2 [expr {$vy + 0.16}]
    cut via1 $vx $vy 0.26
}

# draw::nwell width -- the n-well over the upper part of the cell
proc draw::nwell {width} {
    rect nwell -0.33 [gad::F nwell_y] [expr {$width + 0.33}] [gad::F cell_height]
}

# draw::finish dir name -- save .mag and write GDS into dir
proc draw::finish {dir name} {
    file mkdir $dir
    select top cell
    # write the GDS before saving: `save DIR/NAME` renames the cell to its
    # path, and the GDS structure must be named NAME
    gds write [file join $dir $name.gds]
    save [file join $dir $name]
}

# draw::elt_annular cx cy din L -- the closed poly ring of an annular
# (octagonal) ELT centred on (cx, cy), the 45-degree ring that Magic can
# paint: inner octagon din across its flats with 45-degree corner cuts of
# leg ci, outer octagon din + 2 L across with cuts of leg co, both from
# elt::annular_geom (which snaps them to the 0.005 um grid).  Painted as
# the outer octagon (Magic's `polygon`, which makes split tiles on the
# 45-degree edges), then the inner octagon erased from it: two crossed
# boxes and four corner triangles (`spliterase` of the half of each
# ci x ci corner box that faces the centre).  The caller paints the
# diffusion under it first (poly erased from nmos leaves ndiff) and any
# exit arm (draw::elt_arm).  Non-Manhattan poly fails x.2 in Magic and in
# the kit's KLayout deck (Gaddra specification §5.4): sweep geometries
# only, not cells.  Returns the ring's outer half-width.
proc draw::elt_annular {cx cy din L} {
    set g [elt::annular_geom $din $L]
    set ri [dict get $g ri]; set ci [dict get $g ci]
    set ro [dict get $g ro]; set co [dict get $g co]
    set saved [box values]
    set pts {}
    foreach {x y} [list [expr {-$ro + $co}] [expr {-$ro}]  [expr {$ro - $co}] [expr {-$ro}] \
                        $ro [expr {-$ro + $co}]  $ro [expr {$ro - $co}] \
                        [expr {$ro - $co}] $ro  [expr {-$ro + $co}] $ro \
                        [expr {-$ro}] [expr {$ro - $co}]  [expr {-$ro}] [expr {-$ro + $co}]] {
        lappend pts [um [expr {$cx + $x}]] [um [expr {$cy + $y}]]
    }
    polygon poly {*}$pts
    foreach {x1 y1 x2 y2} [list [expr {-$ri + $ci}] [expr {-$ri}] [expr {$ri - $ci}] $ri \
                                [expr {-$ri}] [expr {-$ri + $ci}] $ri [expr {$ri - $ci}]] {
        box [um [expr {$cx + $x1}]] [um [expr {$cy + $y1}]] [um [expr {$cx + $x2}]] [um [expr {$cy + $y2}]]
        erase poly
    }
    # each corner box: the half towards the centre is the hole
    foreach {sx sy dir} {-1 -1 ne  1 -1 nw  -1 1 se  1 1 sw} {
        set xa [expr {$cx + $sx * $ri}]; set xb [expr {$cx + $sx * ($ri - $ci)}]
        set ya [expr {$cy + $sy * $ri}]; set yb [expr {$cy + $sy * ($ri - $ci)}]
        box [um [expr {min($xa, $xb)}]] [um [expr {min($ya, $yb)}]] [um [expr {max($xa, $xb)}]] [um [expr {max($ya, $yb)}]]
        spliterase $dir poly
    }
    box values {*}$saved
    return $ro
}

# draw::elt_arm shape cx cy din L a y2 -- the gate's exit arm: a poly strip
# a wide from the ring's outer top edge up to y2 (across the source
# diffusion, which the caller paints).  square: flush with the ring's
# left outer edge, as gad_inv_x1 draws it; annular: centred on the
# octagon's top side.  Returns the arm's {x1 x2}.
proc draw::elt_arm {shape cx cy din L a y2} {
    elt::check_positive a $a
    switch -- $shape {
        square {
            set ro [expr {$din / 2.0 + $L}]
            set x1 [expr {$cx - $ro}]
            set x2 [expr {$x1 + $a}]
        }
        annular {
            set g [elt::annular_geom $din $L]
            set ro [dict get $g ro]
            if {$a > 2.0 * ($ro - [dict get $g co]) + 1e-9} {
                error "draw::elt_arm: a $a um arm is wider than the octagon's top side"
            }
            set x1 [expr {$cx - $a / 2.0}]
            set x2 [expr {$cx + $a / 2.0}]
        }
        default { error "draw::elt_arm: shape must be square or annular, got '$shape'" }
    }
    rect poly $x1 [expr {$cy + $ro}] $x2 $y2
    return [list $x1 $x2]
}

# draw::gate_pad cx cy orient -- a poly pad with one licon (pc) centred on
# (cx, cy) and li1 over it.  orient h: poly 0.05 um past the licon across
# and 0.08 um along x (licon.8, 8a), li1 0.08 um past it along y (li.5),
# as the ELT gate pads sit above the island; orient v: the same turned,
# poly 0.08 um past along y and li1 0.08 um past along x, for a pad under
# a pfet's diffusion whose source and drain li1 columns start 0.17 um
# above the pad's li1 (li.3).  Returns the poly box {x1 y1 x2 y2}.
proc draw::gate_pad {cx cy orient} {
    switch -- $orient {
        h { set px 0.165; set py 0.135; set lx 0.085; set ly 0.165 }
        v { set px 0.135; set py 0.165; set lx 0.165; set ly 0.085 }
        default { error "draw::gate_pad: orient must be h or v, got '$orient'" }
    }
    set b [list [expr {$cx - $px}] [expr {$cy - $py}] [expr {$cx + $px}] [expr {$cy + $py}]]
    rect poly {*}$b
    cut pc $cx $cy
    rect li [expr {$cx - $lx}] [expr {$cy - $ly}] [expr {$cx + $lx}] [expr {$cy + $ly}]
    return $b
}

# draw::m1_via cx cy -- an mcon centred on (cx, cy) with met1 over it,
# 0.03 um past it across and 0.06 um along y (m1.4, m1.5).  Returns the
# met1 box {x1 y1 x2 y2}.
proc draw::m1_via {cx cy} {
    cut mcon $cx $cy
    set b [list [expr {$cx - 0.115}] [expr {$cy - 0.145}] [expr {$cx + 0.115}] [expr {$cy + 0.145}]]
    rect m1 {*}$b
    return $b
}

# draw::pfet_finger gx1 gx2 py1 py2 ybot -- one pfet_01v8_hvt gate from
# gx1 to gx2 across the p-diffusion py1..py2: the channel (Magic's
# pfethvt), poly below it down to ybot (to a gate pad or bar) and poly
# 0.13 um past the diffusion's top (poly.8)
proc draw::pfet_finger {gx1 gx2 py1 py2 ybot} {
    if {$ybot < $py1} { rect poly $gx1 $ybot $gx2 $py1 }
    rect pfethvt $gx1 $py1 $gx2 $py2
    rect poly $gx1 $py2 $gx2 [expr {$py2 + 0.13}]
}

# draw::elt_island x1 y1 y2 n ro gap -> the centres of n square ELT rings
# of outer half-side ro in a row on one n-diffusion island from x1, y1 to
# y2: elt_src of outer diffusion left of the first ring and right of the
# last, gap between two rings; paints the island's ndiff (the caller
# paints the rings, draw::elt_square, over it)
proc draw::elt_island {x1 y1 y2 n ro gap} {
    set src [gad::F elt_src]
    set cs {}
    for {set i 0} {$i < $n} {incr i} {
        lappend cs [expr {$x1 + $src + $ro + $i * (2.0 * $ro + $gap)}]
    }
    rect ndiff $x1 $y1 [expr {[lindex $cs end] + $ro + $src}] $y2
    return $cs
}

# draw::pdiff_column x y1 y2 -- a pfet source or drain column of pdc at x
# on a p-diffusion from y1 to y2, its contacts from 0.145 um in from each
# end at gr_pitch (licon.5a), under li1
proc draw::pdiff_column {x y1 y2} {
    contacts_v pdc $x [expr {$y1 + 0.145}] [expr {$y2 - 0.145}] [gad::F gr_pitch]
}

# draw::vvdd_column x y1 y2 -- a pfet source column (draw::pdiff_column)
# whose li1 runs up to the VVDD rail's li1
proc draw::vvdd_column {x y1 y2} {
    pdiff_column $x $y1 $y2
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.145 - 0.165}] [expr {$x + 0.085}] [gad::F cell_height]
}
