# gad_gr -- guard-ring and tap cell (Gaddra specification §4): no logic.
# A solid p+ tap block that joins the guard rings of its neighbours and
# ties the substrate to VGND, with li1 across its top at the height of the
# logic cells' top-strip li1 so that the neighbours' strips join (RH.3,
# §5.5), and an n+ tap that ties the n-well to true VDD on met2 (§2.4).  Used between logic cells and as the well tap of
# the routed block (LEF class CORE WELLTAP).
# Sourced by signoff/build.tcl after cells/draw.tcl.

namespace eval gad_gr {
    variable width [gad::F site_width]   ;# one site
}

proc gad_gr::draw {outdir} {
    variable width
    set hw  [expr {[gad::F gr_width] / 2.0}]
    set top [gad::F gr_top]
    set p   [gad::F gr_pitch]
    draw::start gad_gr $width
    draw::rails $width
    draw::nwell $width
    # p+ tap block, flush with the neighbours' ring strips on both edges
    draw::rect psd [expr {-$hw}] [expr {-$hw}] [expr {$width + $hw}] $top
    # contacts on both cell edges, where every cell's guard ring has its
    # edge contacts, so that abutting contacts coincide; li1 columns over
    # them from the VGND li1 rail up to the ring's top-strip li1
    set ytop [expr {$top - [gad::F gr_width]}]
    set yc   [expr {$top - $hw}]
    set lw [expr {[gad::F li_rail_width] / 2.0}]
    foreach x [list 0.0 $width] {
        draw::contacts_v psc $x $p $ytop $p
        draw::rect li [expr {$x - $lw}] [expr {-$lw}] [expr {$x + $lw}] [expr {$yc + $lw}]
    }
    # li1 across the top of the block at the height of the logic cells'
    # top-strip li1, so that the strips of the neighbours on both sides
    # join through this cell.  No contact under it: the neighbours' top
    # contacts sit gr_top_inset in from the shared edges, and a contact in
    # this one-site cell would be closer than licon.2 allows to the edge
    # columns' top contacts.
    draw::rect li [expr {-$lw}] [expr {$yc - $lw}] [expr {$width + $lw}] [expr {$yc + $lw}]
    # n+ tap across the whole cell, contacted on the left edge like the
    # logic cells' well taps
    draw::rect nsd [expr {-$hw}] [gad::F ntap_y] [expr {$width + $hw}] [expr {[gad::F ntap_y] + [gad::F ntap_h]}]
    draw::well_tap [expr {-$hw}] $hw [gad::F track_x_offset]
    draw::rail_pins $width 1
    draw::finish $outdir gad_gr
}
