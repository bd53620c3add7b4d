# gad_inv_x1 -- inverter, Y = !A (Gaddra specification §4).
# Pull-down: one nfet_01v8 square ELT inside the p+ guard ring (§2.1),
# sized by the ELT procedure (§5.1).  Pull-up: two pfet_01v8_hvt fingers
# with a shared drain (§2.2), sources on the virtual supply VVDD.
# The n-well is tied to true VDD (met2) by a tap on the left cell edge.
# Sourced by signoff/build.tcl after cells/draw.tcl.
#
# RH.3 (§5.5): the guard ring's top strip, between the ELT and the pfets,
# is contacted along its length and covered by VGND li1
# (draw::guard_ring).  A and Y cross that strip on met1 (an mcon on li1 at
# each end): Y from the ELT's inner drain up to the pfet drain column, A
# from the ELT gate pad up to li1 that runs left to the pfet gate pad.
# Poly cannot carry A over the tap (Magic poly.5; the kit's KLayout deck
# cuts the tap there and reports difftap.3), and poly would block the p+
# implant under it, opening the ring.  The ports A and Y are these met1
# shapes (figure pin_layer).
#
# Sizing (§4.2, sizing/report.md): the pfet fingers are as tall as the
# cell allows, toward the P/N for least mean fanout-4 delay.  The gate bar
# below the diffusion carries no contact (its licon would need 0.235 um of
# clearance to both the diffusion and the ring tap, licon.9 + psdm.5a);
# the gate's licon sits on a pad left of the diffusion instead, so the
# diffusion starts at pdiff_y, 0.18 um inside the n-well (diff/tap.8), and
# ends where hvtp keeps its spacing to a row mirrored across VVDD.

namespace eval gad_inv_x1 {
    variable width   2.30   ;# 5 sites
    variable elt_w   1.53   ;# ELT W (um) by the procedure's field-solve form; the CDL carries Magic's W (§5.6)
    variable pfet_w  1.595  ;# W of each of the two pfet fingers (um), as in the CDL: from pdiff_y up to
                            ;# where hvtp (0.18 um past the gate) ends 0.19 um below the cell top, so that
                            ;# a row mirrored across VVDD keeps hvtp.2 spacing (0.38 um)
    variable ycol_x  1.15   ;# centre of the Y jumper (ELT drain up to the pfet drain column), on a vertical track
    variable acol_x  0.69   ;# centre of the A jumper up from the ELT gate pad, on a vertical track
    variable apad_x  0.32   ;# centre of the pfet gate pad's licon, left of the diffusion: its npc (0.10 um
                            ;# past the licon) 0.27 um from the pad's npc of a cell mirrored about the
                            ;# left edge (npc.2)
    variable pcol_x  1.22   ;# centre of the pfet drain column: the diffusion 0.235 um right of the gate
                            ;# pad's licon (licon.9 + psdm.5a); the Y jumper's li1 pad reaches it
}

proc gad_inv_x1::draw {outdir} {
    variable width; variable elt_w; variable pfet_w; variable ycol_x; variable acol_x; variable apad_x; variable pcol_x
    set L    [gad::F elt_l]
    set src  [gad::F elt_src]
    set p    [gad::F gr_pitch]
    set h    [gad::F cell_height]
    set din  [elt::square_din $elt_w $L [gad::F elt_arm] [gad::F elt_din_min]]

    draw::start gad_inv_x1 $width
    draw::rails $width
    draw::guard_ring $width
    draw::nwell $width
    draw::well_tap -0.145 0.145 [gad::F track_x_offset]

    # --- ELT: square ndiff, poly ring, inner drain under the Y column
    set ro    [expr {$din / 2.0 + $L}]
    set ri    [expr {$din / 2.0}]
    set half  [expr {$ro + $src}]
    set dy1   [expr {[gad::F gr_width] / 2.0 + [gad::F gr_diff_space] + 0.005}]
    set cx    $ycol_x
    set cy    [expr {$dy1 + $half}]
    set dx1   [expr {$cx - $half}]
    set dx2   [expr {$cx + $half}]
    set dy2   [expr {$cy + $half}]
    draw::rect ndiff $dx1 $dy1 $dx2 $dy2
    draw::elt_square $cx $cy $din $L
    # exit arm: the ring's left side carried up across the source to a pad
    # whose licon is 0.19 um clear of the diffusion (licon.14)
    set pcy [expr {$dy2 + 0.19 + 0.085}]
    # the arm flush with the ring's left outer edge (draw::elt_arm, as the ELT sweep draws it)
    set armx2 [lindex [draw::elt_arm square $cx $cy $din $L [gad::F elt_arm] $pcy] 1]
    draw::rect poly [expr {$acol_x - 0.165}] [expr {$pcy - 0.135}] [expr {max($acol_x + 0.165, $armx2)}] [expr {$pcy + 0.135}]
    draw::cut pc $acol_x $pcy
    draw::cut ndc $cx $cy
    # source contacts on the left, right and bottom strips, their li1
    # columns stopping clear of the arm pad's li1 (li.3), tied to VGND
    lassign [draw::elt_source $dx1 $dy1 $dx2 [expr {$pcy - 0.165 - 0.17 - 0.165}]] sl sr sb
    draw::rect li [expr {$sl - 0.085}] 0.0 [expr {$sl + 0.085}] $sb
    draw::rect li [expr {$sr - 0.085}] 0.0 [expr {$sr + 0.085}] $sb

    # --- pfet_01v8_hvt: two fingers, shared drain under the Y column
    set pl  [gad::F pfet_l]
    set py1 [gad::F pdiff_y]
    set py2 [expr {$py1 + $pfet_w}]
    set g1x2 [expr {$pcol_x - 0.14}]
    set g1x1 [expr {$g1x2 - $pl}]
    set g2x1 [expr {$pcol_x + 0.14}]
    set g2x2 [expr {$g2x1 + $pl}]
    set px1 [expr {$g1x1 - $src}]
    set px2 [expr {$g2x2 + $src}]
    draw::rect pdiff $px1 $py1 $px2 $py2
    draw::rect pfethvt $g1x1 $py1 $g1x2 $py2
    draw::rect pfethvt $g2x1 $py1 $g2x2 $py2
    draw::rect poly $g1x1 $py2 $g1x2 [expr {$py2 + 0.13}]
    draw::rect poly $g2x1 $py2 $g2x2 [expr {$py2 + 0.13}]
    # gate bar below the diffusion, without a contact: 0.075 um below the
    # diffusion (poly.4), one poly width (poly.1a), 0.055 um or more above
    # the ring's top strip (poly.5); it runs left to the gate pad
    set bary2 [expr {$py1 - 0.075}]
    set bary1 [expr {$bary2 - $pl}]
    draw::rect poly $g1x1 $bary2 $g1x2 $py1
    draw::rect poly $g2x1 $bary2 $g2x2 $py1
    draw::rect poly [expr {$apad_x - 0.135}] $bary1 $g2x2 $bary2
    # the gate pad beside the diffusion, left of it: its licon 0.235 um from
    # the diffusion and from the ring's top strip (licon.9 + psdm.5a),
    # poly 0.05 um past the licon across and 0.08 um along (licon.8, 8a)
    set apad_y [expr {[gad::F gr_top] + 0.235 + 0.085}]
    draw::rect poly [expr {$apad_x - 0.135}] [expr {$apad_y - 0.165}] [expr {$apad_x + 0.135}] [expr {$apad_y + 0.165}]
    draw::cut pc $apad_x $apad_y
    # drain contacts (Y) and source contacts (VVDD, li1 up to the rail)
    set ctop [expr {$py2 - 0.145}]
    set ylast [draw::contacts_v pdc $pcol_x [expr {$py1 + 0.145}] $ctop $p]
    set s1 [expr {$px1 + $src / 2.0}]
    set s2 [expr {$px2 - $src / 2.0}]
    set sy1 [expr {$apad_y + 0.165 + 0.17 + 0.165}]
    set sy2 [expr {$py1 + 0.145}]
    draw::contacts_v pdc $s1 $sy1 $ctop $p
    draw::contacts_v pdc $s2 $sy2 $ctop $p
    draw::rect li [expr {$s1 - 0.085}] $sy1 [expr {$s1 + 0.085}] $h
    draw::rect li [expr {$s2 - 0.085}] $sy2 [expr {$s2 + 0.085}] $h

    # --- signals: the ring's top strip (li1 on VGND, RH.3) lies between
    # the ELT and the pfets, so A and Y cross it on met1 jumpers: Y from the
    # ELT's inner drain up to the pfet drain column, A from the ELT gate pad
    # up to li1 that runs left to the pfet gate pad
    set ydrain [expr {$py1 + 0.145}]
    draw::li_pad $ycol_x $cy
    draw::li_pad $ycol_x $ydrain
    set ym1 [draw::m1_jumper $ycol_x $cy $ydrain]
    draw::li_pad $acol_x $pcy
    # A's li1 runs from the gate pad right to the jumper's mcon, under the
    # left source column, whose contacts start 0.17 um above it (li.3)
    draw::rect li [expr {$apad_x - 0.085}] [expr {$apad_y - 0.165}] [expr {$acol_x + 0.085}] [expr {$apad_y + 0.165}]
    set am1 [draw::m1_jumper $acol_x $pcy $apad_y]
    # ports on the jumpers (the pin_layer figure): Magic's `lef write
    # -toplayer` writes a port on its net's topmost layer
    draw::pin A [gad::F pin_layer] {*}$am1 1 input signal
    draw::pin Y [gad::F pin_layer] {*}$ym1 2 output signal
    draw::rail_pins $width 3
    draw::finish $outdir gad_inv_x1
}
