# Gaddra figures (Gaddra specification §3): every fixed dimension of the
# library, one per line, in microns, with its reason.  Cell scripts, the
# LEF writer, the block flow and the figure test all read this file; no
# other file holds one of these numbers.
#
#   fig NAME VALUE UNIT REASON

namespace eval gad {
    variable figs [dict create]
    proc fig {name value unit reason} {
        variable figs
        dict set figs $name [dict create value $value unit $unit reason $reason]
    }
    proc F {name} {
        variable figs
        if {![dict exists $figs $name]} { error "gad::F: no figure named '$name' in tech/figures.tcl" }
        return [dict get $figs $name value]
    }
}

# §3.1 slice pitch and cell height
gad::fig site_width      0.46  um "placement site width: the sky130 li1/met2 track pitch, so every cell edge lies on a vertical track"
gad::fig cell_height     4.76  um "14 met1 tracks of 0.34 um: ELT and guard ring below, a two-finger pfet_01v8_hvt and the met2 VDD strip above"
gad::fig slice_pitch     4.76  um "bit-slice pitch equals the cell height: slices are rows of leaf cells"
# §3.2 rails
gad::fig rail_width      0.48  um "met1 VGND and VVDD rails, centred on the cell's bottom and top edges (half in each of two mirrored rows)"
gad::fig li_rail_width   0.17  um "li1 under each met1 rail, one li1 minimum width (li.1), carrying the mcons"
gad::fig vdd_m2_y        3.40  um "bottom of the met2 VDD strip: inside the n-well region, away from both shared met1 rails (§2.4)"
gad::fig vdd_m2_width    0.30  um "met2 VDD strip width: wide enough for a via1 with met2 end enclosure (via.4a/m2.4)"
# §3.3 ELT
gad::fig elt_l           0.15  um "ELT gate length: poly ring width, the nfet_01v8 minimum (poly.1a)"
gad::fig elt_din_min     0.28  um "smallest inner-diffusion opening: one 0.17 um licon plus 0.055 um to the gate on each side (licon.1, licon.11)"
gad::fig elt_src         0.29  um "outer source ring width: 0.055 um licon-to-gate, 0.17 um licon, 0.065 um diffusion enclosure (licon.11, licon.5a)"
gad::fig elt_din_x1      0.30  um "inner edge of gad_inv_x1's ELT: what elt::square_din gives for its W of 1.53 um (the procedure's field-solve form) at L 0.15 um and arm 0.15 um; its CDL carries Magic's W of this ring, 1.725 um (elt::magic_w, §5.6)"
gad::fig elt_ring_x1     0.60  um "outer edge of gad_inv_x1's poly ring: elt_din_x1 plus twice elt_l"
gad::fig elt_arm         0.15  um "gate exit arm width: the poly minimum (poly.1a), equal to the gate length, inside the range (arm no wider than L) on which elt/elt.tcl's arm term was fitted"
gad::fig elt_licon       0.17  um "licon side, the ELT drain contact (licon.1); with elt_din_min it sets the annular ring's least opening (elt::annular_din_min)"
# §3.4 guard ring
gad::fig gr_width        0.29  um "p+ tap width of the guard ring: a 0.17 um licon with 0.06 um tap on each side (licon.1, licon.5a)"
gad::fig gr_pitch        0.34  um "guard-ring contact pitch up the side strips: 0.17 um licon plus 0.17 um licon spacing (licon.2); the bottom strip uses the site pitch so that mirrored rows share its contacts"
gad::fig gr_top_pitch    0.35  um "greatest contact gap along the ring's top strip (RH.3): the strip's contacts start gr_top_inset in from each cell edge, and a 5-site cell's 1.74 um between them takes five gaps of 0.345-0.35 um at no less than gr_pitch (gr_pitch itself cannot divide it on the 0.005 um grid); a width that would need more from gr_top_inset (2, 3, 4, 6 or 18 sites: 0.36, 0.41, 0.43, 0.37, 0.351 um) gets both end contacts moved in by draw::top_strip_x, by the least whole grid steps that fit, never past gr_top_pitch from the ring hole's corner"
gad::fig gr_top_inset    0.28  um "least centre of the top strip's first and last contact, in from the cell edge (draw::top_strip_x moves both farther in, together, where the span between them does not divide into gaps from gr_pitch to gr_top_pitch): the side column's top contact is 0.30 um lower (0.13 um apart in y), so 0.11 um more in x keep the 0.17 um licon spacing at the corner (licon.2, Euclidean)"
gad::fig gr_top          2.485 um "top edge of the ring's upper tap strip: 0.235 um above the ELT gate pad's licon (licon.9 + psdm.5a)"
gad::fig gr_diff_space   0.27  um "least spacing from ring tap to the ELT diffusion (difftap.3)"
gad::fig nwell_y         2.615 um "bottom of the n-well: 0.13 um above the guard ring tap"
# pfet and well tap
gad::fig pfet_l          0.15  um "pfet_01v8_hvt gate length (poly.1a)"
gad::fig pdiff_y         2.795 um "bottom of the pfet diffusion: 0.18 um above the n-well's bottom edge nwell_y (diff/tap.8, n-well overlap of p-diffusion); the uncontacted gate bar below it keeps 0.075 um to it (poly.4) and 0.085 um to the ring tap (poly.5, 0.055 um); the gate's licon sits beside the diffusion"
gad::fig ntap_y          3.30  um "bottom of the n-well tap that ties the well to true VDD"
gad::fig ntap_h          0.50  um "n-well tap height"
# §3.5 pins and tracks
gad::fig pin_layer       met1  -  "signal pins on met1: A and Y cross the guard ring's top strip, whose li1 is VGND's (RH.3), on met1 jumpers, and Magic's `lef write -toplayer` (views/lef_magic.tcl) writes a port on its net's topmost layer; poly cannot cross the tap (poly.5 in Magic, difftap.3 in the kit's KLayout deck)"
gad::fig track_x_pitch   0.46  um "vertical (li1, met2) track pitch"
gad::fig track_x_offset  0.23  um "vertical track offset from the cell's left edge"
gad::fig track_y_pitch   0.34  um "horizontal (met1) track pitch"
gad::fig track_y_offset  0.17  um "horizontal track offset from the cell's bottom edge"
