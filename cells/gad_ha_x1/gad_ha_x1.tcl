# gad_ha_x1 -- half adder, SUM = A ^ B, COUT = A & B (Gaddra specification §4).
# Sourced by signoff/build.tcl after cells/draw.tcl.
#
# Topology: static CMOS in four stages, seven nfet_01v8 square ELTs inside
# the p+ guard ring (§2.1) and nine pfet_01v8_hvt fingers, sources on VVDD:
#   n1   = NAND2(A, B)          ELTs in series, pfets in parallel
#   COUT = INV(n1)              output stage
#   XNOR = OAI21(A, B; n1)      pull-down (A || B) in series with n1
#   SUM  = INV(XNOR)            output stage
# Why this form: the hvt pfet drives about 3.9 times less per W/L than the
# ELT (sizing/report.md, drive_ratio 3.904), so the logic puts the nMOS in
# series and the pMOS in parallel (NAND-like) wherever it can; the one pMOS
# series pair is the OAI's A-B branch.  Both outputs come from inverters,
# so each output stage is gad_inv_x1's (one ELT of the same ring, two
# pfet fingers of 1.595 um).  A static half adder needs at least the NAND
# and its inverter for COUT (three ELTs); XNOR as an OAI21 on n1 reuses
# the NAND, where a NOR-based XOR would add pMOS stacks; seven ELTs and no
# input inverters.
#
# Series stacks as separate rings, not nested: in sizing/report.md the
# nested two-stack's outer ring loads its input with 13.02 fF against
# 7.76 fF (cin_nest2_g2, cin_sep2_g2) and its logical effort is 1.673
# against 1.19 (g_nest2_g2, g_sep2_g2); the inner input gains less (1.005
# against 1.225), and a nested inner gate has no way out except through a
# hole in the middle diffusion.  Each two-stack here is two separate rings
# of gad_inv_x1's size on one island whose outer diffusion is the stack's
# middle node (uncontacted): the upper device has its drain inside its
# ring (the output), the lower one has its source inside its ring (tied
# to VGND by li1).  The report measured separate rings with the middle node
# carried on li1 from one island's outer diffusion to the next island's
# inner drain; this shared-outer form is smaller (no contacts, no second
# island) and was not simulated in the sizing report: its lower device
# works with its drain on the outer diffusion (the report's "outer drain"
# rows, R_eff x W/L 23.01 against 19.89 kohm).  The cell's own
# characterization runs on its extraction.
#
# Sizing (§4.2): every ELT is gad_inv_x1's (W 1.53 um by the procedure's
# field-solve form, opening from elt::square_din; the CDL carries Magic's
# W, §5.6).  The stacks are not widened: their outputs n1 and XNOR are
# internal and each drives one inverter and one or two gates.  The
# internal pfets (NAND and OAI) have their gate pads below the diffusion,
# which therefore starts 0.235 um above the pads' licons (licon.9 +
# psdm.5a): W 1.265 um.  The output pfets are gad_inv_x1's fingers, their
# gates on a bar below the diffusion.
#
# Layout, left to right.  Below (inside the guard ring): island 1 holds
# the NAND stack (ring B, source VGND inside; ring A, drain n1 inside),
# island 2 the OAI stack (rings A and B, sources VGND inside; ring n1,
# drain XNOR inside), island 3 the two output ELTs (ring n1, drain COUT;
# ring XNOR, drain SUM) with contacted VGND sources.  Each ring's exit arm
# runs up to a gate pad above its island.  Above (n-well): the NAND pfets,
# then one diffusion that holds the OAI pfets (the A-B pair in series) and
# the two output inverters, which share a VVDD column.
# Area: 8.28 x 4.76 um (18 sites, 39.41 um2).  The width is set by the
# ELT row: three islands of 7 rings of 0.60 um with their 0.29 um outer
# diffusion, 0.21 um between rings on a shared uncontacted diffusion, 0.28
# um across island 3's middle source column, 0.27 um between islands and to
# the ring's side strips: 7.39 um of the 7.45 um that 18 sites leave; 17
# sites leave 6.99 um.
# Wiring (RH.3: the ring's top strip between the two halves carries VGND
# li1, so every signal crosses it on met1):
#   A     poly joins the gate pads of its two rings along the pad row; one
#         met1 jumper (the pin) from the NAND ring's pad up to the NAND's A
#         pfet, whose gate poly runs on below the diffusions to the OAI's A
#         pfet
#   B     a met1 jumper from each B ring's pad up to a B pfet's gate pad,
#         both run down to a met1 strip above the VGND rail, so that B's
#         met1 is one shape (Magic writes every met1 shape of a port's net
#         into its LEF pin); the pin is the OAI's jumper
#   n1    li1 from the NAND's inner drain along a row under the pad row to
#         the OAI's n1 pad; poly joins that pad and the COUT ring's; a met1
#         jumper from it up to the OAI's n1 pfet, whose gate poly runs on
#         as the COUT pfets' gate bar, and on up to a met1 strip over to the
#         NAND pfets' drain column
#   XNOR  li1 from the OAI's inner drain along the pad row to the SUM ring's
#         pad; a jumper up to a met1 strip that joins the OAI pfets' drain
#         and the SUM pfets' gate pad (right of their diffusion)
#   COUT, SUM  from the output rings' inner drains over to their tracks and
#         up to the output pfets' drains on met1; these met1 shapes are
#         the pins
# All pins are met1 on vertical tracks (figure pin_layer).

namespace eval gad_ha_x1 {
    variable width   8.28   ;# 18 sites: the least that holds the three islands, 0.27 um from the
                            ;# ring's side strips (difftap.3), and the pfets (draw::top_strip_x moves
                            ;# the top strip's end contacts in by 0.01 um for this width)
    variable elt_w   1.53   ;# each ELT's W (um) by the procedure's field-solve form, as gad_inv_x1's
    variable x0      0.475  ;# left edge of island 1; island 3 ends 0.27 um from the right side strip
    variable gap_u   0.21   ;# between two rings on an uncontacted outer diffusion (poly.2)
    variable gap_c   0.28   ;# between two rings with a source column between them: the licon and
                            ;# 0.055 um to each gate (licon.1, licon.11)
    variable gap_i   0.27   ;# between islands (difftap.3)
    variable pad_dx  0.37   ;# a ring's gate pad this far left of its centre: the pad's met1 jumper
                            ;# 0.14 um clear of a met1 jumper over the ring's centre (m1.2)
    variable pdiff_x0 0.415 ;# left edge of the NAND pfets' diffusion: 0.27 um from the n+ well tap
                            ;# that a neighbour puts on the shared cell edge (difftap.3)
    variable a_pin_x 1.61   ;# A's pad on the NAND's A ring and the NAND's A pfet, on a vertical
                            ;# track (the pin); the pad's poly covers the ring's exit arm
    variable b_pin_x 3.91   ;# B's pad on the OAI's B ring and the OAI's B pfet, on a vertical track
    variable pfet_w_out 1.595 ;# output pfet fingers, as gad_inv_x1's
    variable cout_x  5.75   ;# output pfets' COUT drain column and the COUT pin, on a vertical track
    variable sum_x   6.67   ;# output pfets' SUM drain column and the SUM pin, on a vertical track
    variable b_bus_y 0.55   ;# centre of B's met1 strip over the islands, 0.165 um above the VGND rail
    variable x_jump  5.20   ;# XNOR's jumper from the pad-row li1 up to its strip
}

# gad_ha_x1::ring cx -- one square ELT of the cell's size centred on (cx,
# cy) with its exit arm up to the pad row; returns the arm's {x1 x2}.  The
# inner diffusion's contact is drawn by the caller.
proc gad_ha_x1::ring {cx} {
    variable g
    draw::elt_square $cx [dict get $g cy] [dict get $g din] [dict get $g L]
    return [draw::elt_arm square $cx [dict get $g cy] [dict get $g din] [dict get $g L] [gad::F elt_arm] [dict get $g pcy]]
}

# gad_ha_x1::pad cx arm -- an ELT gate pad at x cx on the pad row, its poly
# reaching over the ring's exit arm {x1 x2}
proc gad_ha_x1::pad {cx arm} {
    variable g
    set pcy [dict get $g pcy]
    draw::gate_pad $cx $pcy h
    draw::rect poly [expr {$cx - 0.165}] [expr {$pcy - 0.135}] [expr {max($cx + 0.165, [lindex $arm 1])}] [expr {$pcy + 0.135}]
}

proc gad_ha_x1::draw {outdir} {
    variable width; variable elt_w; variable x0; variable gap_u; variable gap_c; variable gap_i
    variable pad_dx; variable pdiff_x0; variable a_pin_x; variable b_pin_x; variable pfet_w_out
    variable cout_x; variable sum_x; variable b_bus_y; variable x_jump
    variable g
    set L    [gad::F elt_l]
    set src  [gad::F elt_src]
    set h    [gad::F cell_height]
    set din  [elt::square_din $elt_w $L [gad::F elt_arm] [gad::F elt_din_min]]
    set ro   [expr {$din / 2.0 + $L}]
    set dy1  [expr {[gad::F gr_width] / 2.0 + [gad::F gr_diff_space] + 0.005}]
    set cy   [expr {$dy1 + $ro + $src}]
    set dy2  [expr {$cy + $ro + $src}]
    # gate pads: licon 0.19 um clear of the diffusion (licon.14)
    set pcy  [expr {$dy2 + 0.19 + 0.085}]
    set g [dict create din $din L $L ro $ro dy1 $dy1 dy2 $dy2 cy $cy pcy $pcy]

    draw::start gad_ha_x1 $width
    draw::rails $width
    draw::guard_ring $width
    draw::nwell $width
    draw::well_tap -0.145 0.145 [gad::F track_x_offset]

    # ---------------------------------------------------------------- ELTs
    set w1 [expr {2.0 * $src + 2 * 2.0 * $ro + $gap_u}]
    set w2 [expr {2.0 * $src + 3 * 2.0 * $ro + 2 * $gap_u}]
    lassign [draw::elt_island $x0 $dy1 $dy2 2 $ro $gap_u] cB1 cA1
    set x2 [expr {$x0 + $w1 + $gap_i}]
    lassign [draw::elt_island $x2 $dy1 $dy2 3 $ro $gap_u] cA2 cB2 cN2
    set x3 [expr {$x2 + $w2 + $gap_i}]
    lassign [draw::elt_island $x3 $dy1 $dy2 2 $ro $gap_c] cN3 cX3
    set x3r [expr {$cX3 + $ro + $src}]
    foreach c {cB1 cA1 cA2 cB2 cN2 cN3 cX3} { set arm($c) [ring [set $c]] }
    # each ring's inner diffusion: one ndc, its terminal's only contact
    foreach c [list $cB1 $cA1 $cA2 $cB2 $cN2 $cN3 $cX3] {
        draw::cut ndc $c $cy
        draw::li_pad $c $cy
    }

    # island 3: VGND sources on the left, middle and right strips and the
    # bottom strip, their li1 columns stopping clear of the pads' li1
    # (li.3), tied down to the VGND rail
    set mid [expr {($cN3 + $cX3) / 2.0}]
    lassign [draw::elt_source $x3 $dy1 $x3r [expr {$pcy - 0.165 - 0.17 - 0.165}] [list $mid]] sl sr sb
    draw::rect li [expr {$sl - 0.085}] 0.0 [expr {$sl + 0.085}] $sb
    draw::rect li [expr {$sr - 0.085}] 0.0 [expr {$sr + 0.085}] $sb
    # inner sources on VGND: li1 from the ring's centre down to the rail
    foreach c [list $cB1 $cA2 $cB2] {
        draw::rect li [expr {$c - 0.085}] 0.0 [expr {$c + 0.085}] $cy
    }

    # gate pads on the pad row: the NAND's B pad at its pfet's gate (the
    # pfet diffusion's left end plus elt_src's 0.29 um and half a gate), A's
    # and B's pins on their tracks, the others pad_dx left of their ring
    set pl   [gad::F pfet_l]
    set pB1 [expr {$pdiff_x0 + 0.29 + $pl / 2.0}]
    set pA2 [expr {$cA2 - $pad_dx}]
    set pB2 $b_pin_x
    set pN2 [expr {$cN2 - $pad_dx}]
    set pX3 [expr {$cX3 - $pad_dx}]
    pad $pB1 $arm(cB1)
    pad $a_pin_x $arm(cA1)
    pad $pB2 $arm(cB2)
    pad $pN2 $arm(cN2)
    pad $pX3 $arm(cX3)
    # A: one poly strip along the pad row from the NAND's A pad over to the
    # OAI's A ring; n1: from the OAI's n1 pad over to the COUT ring's arm
    draw::rect poly [expr {$a_pin_x - 0.165}] [expr {$pcy - 0.135}] [lindex $arm(cA2) 1] [expr {$pcy + 0.135}]
    draw::rect poly [expr {$pN2 - 0.165}] [expr {$pcy - 0.135}] [lindex $arm(cN3) 1] [expr {$pcy + 0.135}]

    # B: a met1 strip above the VGND rail joins the two B jumpers (below)
    draw::rect m1 [expr {$pB1 - 0.115}] [expr {$b_bus_y - 0.115}] [expr {$pB2 + 0.115}] [expr {$b_bus_y + 0.115}]

    # n1: li1 from the NAND's inner drain up, along a row between the inner
    # drains' li1 and the pad row (li.3 to both), and up to the OAI's n1 pad
    set n1y1 [expr {$cy + 0.165 + 0.185}]
    set n1y2 [expr {$pcy - 0.165 - 0.18}]
    draw::rect li [expr {$cA1 - 0.085}] $cy [expr {$cA1 + 0.085}] $n1y2
    draw::rect li [expr {$cA1 - 0.085}] $n1y1 [expr {$pN2 + 0.085}] $n1y2
    draw::rect li [expr {$pN2 - 0.085}] $n1y1 [expr {$pN2 + 0.085}] $pcy

    # XNOR: li1 from the OAI's inner drain up to the pad row and along it to
    # the SUM ring's pad
    draw::rect li [expr {$cN2 - 0.085}] $cy [expr {$cN2 + 0.085}] [expr {$pcy + 0.005}]
    draw::rect li [expr {$cN2 - 0.085}] [expr {$pcy - 0.165}] [expr {$pX3 + 0.085}] [expr {$pcy + 0.005}]

    # ---------------------------------------------------------------- pfets
    set py2  [expr {[gad::F pdiff_y] + $pfet_w_out}]
    set apy  [expr {[gad::F gr_top] + 0.235 + 0.085}]   ;# pfet gate pads' licon centre (licon.9 + psdm.5a)
    set pyi  [expr {$apy + 0.085 + 0.235}]              ;# internal pfets' diffusion bottom, the same rule
    set pyo  [gad::F pdiff_y]
    # internal pfets: gates at their ELT pads' x, each with a pad below the
    # diffusion that its jumper lands on
    set gB1 $pB1; set gA1 $a_pin_x; set gA2 $pA2; set gB2 $pB2; set gN2 $pN2
    foreach gx [list $gB1 $gA1 $gB2 $gN2] {
        draw::gate_pad $gx $apy v
        draw::pfet_finger [expr {$gx - $pl / 2.0}] [expr {$gx + $pl / 2.0}] $pyi $py2 [expr {$apy + 0.165}]
    }
    # the OAI's A gate: a poly bar below the diffusions from the NAND's A pad
    set abar1 [expr {$apy - 0.165}]
    draw::pfet_finger [expr {$gA2 - $pl / 2.0}] [expr {$gA2 + $pl / 2.0}] $pyi $py2 $abar1
    draw::rect poly [expr {$gA1 - 0.135}] $abar1 [expr {$gA2 + $pl / 2.0}] [expr {$abar1 + $pl}]
    # NAND: VVDD | B | n1 | A | VVDD
    set e [expr {$pl / 2.0 + 0.29}]   ;# gate centre to the diffusion end: elt_src's 0.29 um past the gate
    set c [expr {$pl / 2.0 + 0.14}]   ;# gate centre to a contact column beside it
    set nx1 [expr {$gB1 - $e}]
    set nx2 [expr {$gA1 + $e}]
    draw::rect pdiff $nx1 $pyi $nx2 $py2
    draw::vvdd_column [expr {$gB1 - $c}] $pyi $py2
    set n1col [expr {($gB1 + $gA1) / 2.0}]
    draw::pdiff_column $n1col $pyi $py2
    draw::vvdd_column [expr {$gA1 + $c}] $pyi $py2
    # OAI and output inverters on one diffusion:
    #   VVDD | A | (series node) | B | XNOR | n1 | VVDD || VVDD | n1 | COUT | n1 | VVDD | XNOR | SUM | XNOR | VVDD
    # the OAI's part starts at the internal pfets' height, the inverters' part
    # at pdiff_y, elt_src's 0.29 um left of the first output gate (poly.7's
    # 0.25 um and more), 0.235 um or more right of the OAI's n1 pad licon
    set d [expr {$pl + 0.14}]
    set f1 [expr {$cout_x - $d}]; set f2 [expr {$cout_x + 0.14}]
    set f3 [expr {$sum_x - $d}];  set f4 [expr {$sum_x + 0.14}]
    set qx1 [expr {$f1 - 0.29}]
    set qx2 [expr {$f4 + $pl + 0.29}]
    if {$qx1 < $gN2 + 0.085 + 0.235 - 1e-9} { error "gad_ha_x1: the output pfets' diffusion starts [expr {$qx1 - $gN2 - 0.085}] um from the OAI's n1 pad licon (licon.9 + psdm.5a: 0.235)" }
    set ox1 [expr {$gA2 - $e}]
    draw::rect pdiff $ox1 $pyi $qx1 $py2
    draw::vvdd_column [expr {$gA2 - $c}] $pyi $py2
    set xcol [expr {round(($gB2 + $gN2) / 2.0 / 0.005) * 0.005}]
    draw::pdiff_column $xcol $pyi $py2
    draw::vvdd_column [expr {$gN2 + $c}] $pyi $py2
    draw::rect pdiff $qx1 $pyo $qx2 $py2
    set bary2 [expr {$pyo - 0.075}]
    set bary1 [expr {$bary2 - $pl}]
    foreach fx [list $f1 $f2 $f3 $f4] {
        draw::pfet_finger $fx [expr {$fx + $pl}] $pyo $py2 $bary1
    }
    draw::vvdd_column [expr {$f1 - 0.14}] $pyo $py2
    draw::pdiff_column $cout_x $pyo $py2
    draw::vvdd_column [expr {($f2 + $pl + $f3) / 2.0}] $pyo $py2
    draw::pdiff_column $sum_x $pyo $py2
    draw::vvdd_column [expr {$f4 + $pl + 0.14}] $pyo $py2
    # n1 bar: from the OAI's n1 gate to the COUT fingers, below the diffusion
    draw::rect poly [expr {$gN2 - $pl / 2.0}] $bary1 [expr {$f2 + $pl}] $bary2
    # XNOR bar to a pad right of the diffusion: licon 0.235 um from it
    set xpad [expr {$qx2 + 0.235 + 0.085}]
    draw::rect poly $f3 $bary1 [expr {$xpad + 0.135}] $bary2
    draw::gate_pad $xpad $apy v

    # ---------------------------------------------------------------- jumpers
    set ym  [expr {$pyo + 0.145}]   ;# an output pfet drain column's first contact
    # A, B, n1 from the ELT pads straight up to the pfet gate pads; the B
    # jumpers run down to B's strip, so that B's met1 is one shape (Magic
    # writes every met1 shape of a port's net into the LEF pin)
    foreach x [list $pB1 $a_pin_x $pB2 $pN2] {
        set jb($x) [draw::m1_jumper $x $pcy $apy]
    }
    foreach x [list $pB1 $pB2] {
        draw::rect m1 [expr {$x - 0.115}] [expr {$b_bus_y - 0.115}] [expr {$x + 0.115}] [lindex $jb($x) 3]
    }
    # n1: the OAI's n1 jumper runs on up to a met1 strip over to the NAND
    # pfets' drain column, 0.14 um above the pfet pads' met1 (m1.2)
    set n1s1 [expr {[lindex $jb($pN2) 3] + 0.14}]
    set n1m [expr {$n1s1 + 0.075 + 0.085}]
    set n1s2 [expr {$n1m + 0.085 + 0.06}]
    draw::cut mcon $n1col $n1m
    draw::rect m1 [expr {$n1col - 0.145}] $n1s1 [expr {$pN2 + 0.115}] $n1s2
    draw::rect m1 [expr {$pN2 - 0.115}] [lindex $jb($pN2) 1] [expr {$pN2 + 0.115}] $n1s2
    set x_bus_y [expr {$n1s2 + 0.14 + 0.115}]
    # XNOR: from the pad-row li1 up to its strip, which joins the OAI pfets'
    # drain column and the SUM pfets' gate pad
    draw::m1_via $x_jump [expr {$pcy - 0.08}]
    draw::rect m1 [expr {$x_jump - 0.115}] [expr {$pcy - 0.225}] [expr {$x_jump + 0.115}] [expr {$x_bus_y + 0.115}]
    draw::cut mcon $xcol $x_bus_y
    draw::m1_via $xpad $apy
    draw::rect m1 [expr {$xpad - 0.115}] [expr {$apy - 0.145}] [expr {$xpad + 0.115}] [expr {$x_bus_y + 0.115}]
    draw::rect m1 [expr {$xcol - 0.145}] [expr {$x_bus_y - 0.115}] [expr {$xpad + 0.115}] [expr {$x_bus_y + 0.115}]
    # COUT and SUM: from the inner drain over to the pin's track and up to
    # the output pfets' drain column; COUT on met1 from the ring's centre,
    # SUM on li1 up to the pad row first and on met1 from there, so that
    # the two met1 jogs lie at different heights
    set sy [expr {$pcy - 0.08}]
    draw::rect li [expr {$cX3 - 0.085}] $cy [expr {$cX3 + 0.085}] [expr {$pcy + 0.005}]
    foreach {cn px yj} [list $cN3 $cout_x $cy $cX3 $sum_x $sy] {
        draw::m1_via $cn $yj
        draw::cut mcon $px $ym
        draw::rect m1 [expr {min($cn, $px) - 0.115}] [expr {$yj - 0.145}] [expr {max($cn, $px) + 0.115}] [expr {$yj + 0.145}]
        set ob($px) [list [expr {$px - 0.115}] [expr {$yj - 0.145}] [expr {$px + 0.115}] [expr {$ym + 0.145}]]
        draw::rect m1 {*}$ob($px)
    }

    # ports (the pin_layer figure)
    draw::pin A    [gad::F pin_layer] {*}$jb($a_pin_x) 1 input signal
    draw::pin B    [gad::F pin_layer] {*}$jb($pB2) 2 input signal
    draw::pin COUT [gad::F pin_layer] {*}$ob($cout_x) 3 output signal
    draw::pin SUM  [gad::F pin_layer] {*}$ob($sum_x) 4 output signal
    draw::rail_pins $width 5
    draw::finish $outdir gad_ha_x1
}
