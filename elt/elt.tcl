# The ELT aspect-ratio procedure (Gaddra specification §5.1, §5.2, §5.6).
# elt/README.md gives the model, where each term comes from, and the
# sweep (§5.3) that compares it with Magic and with the Laplace solve.
#
# An enclosed-layout transistor: a closed poly ring of width L (the gate
# length) around the inner diffusion (the drain), inside the outer
# diffusion (the source).  Sheet conductance, drain and source each at
# one potential, no flux through the channel's other edges: W/L is the
# conductance of the channel in squares, W = (W/L) * L.
#
# Square ring, inner side din: straight gate edges plus corner regions,
# the decomposition Gaddra specification §5.2 names for the reference
# paper's cited works (titles only at hand: Giraldo et al. 2000, "Aspect
# ratio calculation in n-channel MOSFETs with a gate-enclosed layout";
# Vaz et al. 2015, "Techniques for square ELT simulation: a comparative
# study"; the form is derived here, not taken from their text):
#
#   W/L = 4 din / L  +  4 Kc  -  ka_sq (a / L)^pa_sq
#
#   4 din / L   the four straight edges, din x L each, current straight across;
#   4 Kc        the four L x L corner squares and the field they bend;
#   arm term    the exit arm, a poly strip a wide flush with a ring corner
#               that carries the gate out across the source (a = 0: none).
#
# Annular ring: the 45-degree (octagonal) ring that Magic can paint,
# elt::annular_geom gives its drawn shape.  The logarithmic annulus (the
# annular form that Gaddra specification §5.2 names; the cited works on
# annular transistors, e.g. Lopez et al. 2009, "A 2D model for
# radiation-hard CMOS annular transistors", are at hand by title only)
# with each side's equivalent radii, derived in elt/README.md: each side i of the
# inner octagon and the wedge it spans from the centre conduct as a
# sector of a logarithmic annulus whose radii are that side's inner and
# outer apothems a1_i, a2_i (distances from the centre to the side's
# line) and whose angle is t_i = (side length) / a1_i:
#
#   W/L = sum_i t_i / ln(a2_i / a1_i)  -  8 d8 (a1 / a2)  -  ka_an (a / L)^pa_an
#
#   For a regular n-gon the sum is 2 n tan(pi/n) / ln(a2/a1), and as n
#   grows it tends to the circular annulus 2 pi / ln(r2/r1).  The wedge
#   sum holds the equipotentials on the octagon's own shape, so it
#   overstates the conductance at the eight 135-degree corners; the
#   Laplace solve puts that excess at d8 per corner, scaled by a1/a2 (the
#   straight sides' apothems), which takes it to nothing for a thick ring.
#   A side whose drawn width differs from L (the 45-degree sides, after
#   the 0.005 um grid) enters with its own a2_i.  The arm is centred on
#   the octagon's top side.
#
# The constants Kc, d8, ka_*, pa_* come from the project's own Laplace
# solve (elt/laplace.py): elt/fit.md holds each fit, the run (command and
# commit) that made it and the residuals; elt/fit.tcl recomputes them
# (`make -j2 elt-fit`), and elt/README.md explains them.  The arm term
# was fitted for a <= L only; a wider arm is refused.
#
# Magic's W (elt::magic_w) is a separate procedure: the CDL carries it
# (§5.6), and it is what Magic's extraction gives for the same drawn
# ring, not a physical W.
#
# All lengths in microns.  Bad input fails loudly with the reason; no
# procedure corrects a value and carries on.

namespace eval elt {
    # The constants below are elt/fit.md's (`make -j2 elt-fit`, the run
    # and commit named there), fitted to elt/laplace.py's solves of the
    # geometries of elt/fit.txt; tests/test_elt.tcl checks that they agree.
    # square corner constant: per corner, in squares
    variable Kc     0.5586
    # annular (octagonal) corner excess of the wedge sum, per corner, at a1/a2 = 1
    variable d8     0.0922
    # exit-arm term: ka (a/L)^pa, per shape
    variable ka_sq  0.0220
    variable pa_sq  3.14
    variable ka_an  0.1498
    variable pa_an  2.30
    # din is snapped to 0.01 um so that din/2 lies on the 0.005 um drawing grid
    variable grid   0.01
    variable dgrid  0.005
}

proc elt::check_positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "elt: $name must be a positive number of microns, got '$value'"
    }
}

# elt::check_arm a L -- the arm width: 0 (no arm) up to L, the range the
# arm term was fitted on (elt/README.md); anything else is refused
proc elt::check_arm {a L} {
    if {![string is double -strict $a] || $a < 0} {
        error "elt: arm width a must be 0 (no arm) or a positive number of microns, got '$a'"
    }
    if {$a > $L + 1e-9} {
        error "elt: arm width $a um is wider than the gate length $L um, outside the range the arm term was fitted on"
    }
}

# elt::check_grid name value step -- value must lie on the step grid
proc elt::check_grid {name value step} {
    set k [expr {$value / $step}]
    if {abs($k - round($k)) > 1e-6} {
        error "elt: $name $value um is not on the $step um grid"
    }
}

# ---------------------------------------------------------------- square

# elt::square_wl din L a -> effective W/L of a square ELT with an exit arm a wide
proc elt::square_wl {din L a} {
    variable Kc; variable ka_sq; variable pa_sq
    check_positive din $din
    check_positive L $L
    check_arm $a $L
    return [expr {4.0 * $din / $L + 4.0 * $Kc - $ka_sq * pow($a / $L, $pa_sq)}]
}

# elt::square_w din L a -> effective W (um)
proc elt::square_w {din L a} {
    return [expr {[square_wl $din $L $a] * $L}]
}

# elt::square_din W L a ?dinmin? -> inner side (um) that gives W, snapped
# to the 0.01 um grid.  Fails loudly when W needs an opening below dinmin.
proc elt::square_din {W L a {dinmin 0.0}} {
    check_positive W $W
    check_positive L $L
    check_arm $a $L
    # W is affine in din: invert the forward form (elt::square_w) from two
    # of its points, so that sizing runs through the same form as the sweep
    set w1 [square_w 1.0 $L $a]
    set w2 [square_w 2.0 $L $a]
    set din [expr {1.0 + ($W - $w1) / ($w2 - $w1)}]
    return [snap_din square $W $L $din $dinmin]
}

proc elt::snap_din {shape W L din dinmin} {
    variable grid
    set s [expr {round($din / $grid) * $grid}]
    if {$din <= 0 || $s < $dinmin - 1e-9} {
        error [format "elt::%s_din: W=%s um at L=%s um needs din=%.4f um, below the least opening %s um" \
                   $shape $W $L $din $dinmin]
    }
    return [format %.3f $s]
}

# ---------------------------------------------------------------- annular

# elt::annular_geom din L -> dict {ri ci ro co ld}: the drawn octagons.
# Inner octagon: din across its flats (half-width ri), corner cuts of
# leg ci = din / (2 + sqrt 2) (a regular octagon) on the 0.005 um grid.
# Outer octagon: half-width ro = ri + L, cuts of leg co = ci + L (2 -
# sqrt 2) rounded down to the grid, so that the 45-degree sides are no
# narrower than L (poly.1a); ld is their drawn width.
proc elt::annular_geom {din L} {
    variable dgrid
    check_positive din $din
    check_positive L $L
    check_grid din $din [expr {2 * $dgrid}]
    check_grid L $L $dgrid
    set r2 [expr {sqrt(2.0)}]
    set ri [expr {$din / 2.0}]
    set ro [expr {$ri + $L}]
    set ci [expr {round($din / (2.0 + $r2) / $dgrid) * $dgrid}]
    set co [expr {floor(($ci + $L * (2.0 - $r2)) / $dgrid + 1e-9) * $dgrid}]
    if {$ci <= 0} { error "elt::annular_geom: din $din um is too small for a 45-degree corner cut" }
    set ld [expr {(2.0 * $L - ($co - $ci)) / $r2}]
    return [dict create ri $ri ci $ci ro $ro co $co ld $ld]
}

# elt::annular_din_min -> the least across-flats opening (um, on the 0.01
# grid) whose drawn inner octagon holds the drain contact as the square
# ring's least opening does: the contact (elt_din_min less twice the
# contact-to-gate space, centred) at no less than that space from the
# 45-degree sides too.  Needs tech/figures.tcl (figures elt_din_min,
# elt_licon).
proc elt::annular_din_min {} {
    variable grid
    set cut [gad::F elt_licon]
    set gap [expr {([gad::F elt_din_min] - $cut) / 2.0}]
    for {set k [expr {int(round([gad::F elt_din_min] / $grid))}]} {$k < 1000} {incr k} {
        set din [expr {$k * $grid}]
        set g [annular_geom $din [gad::F elt_l]]
        # the 45-degree side's line x + y = 2 ri - ci; the contact's corner at (cut/2, cut/2)
        set clear [expr {(2.0 * [dict get $g ri] - [dict get $g ci] - $cut) / sqrt(2.0)}]
        if {$clear >= $gap - 1e-9} { return [format %.3f $din] }
    }
    error "elt::annular_din_min: no opening found"
}

# elt::wedge_sum sides -> sum of t / ln(a2 / a1) over a list of {t a1 a2}
# (the logarithmic-annulus sectors; t is the sector's angle measure,
# side length over a1)
proc elt::wedge_sum {sides} {
    set s 0.0
    foreach side $sides {
        lassign $side t a1 a2
        if {!($a1 > 0) || !($a2 > $a1) || !($t > 0)} { error "elt::wedge_sum: bad sector {$side}" }
        set s [expr {$s + $t / log($a2 / $a1)}]
    }
    return $s
}

# elt::regular_wl n a1 a2 -> the wedge sum of a regular n-gon ring with
# apothems a1 < a2: 2 n tan(pi/n) / ln(a2/a1) (no corner term)
proc elt::regular_wl {n a1 a2} {
    if {![string is integer -strict $n] || $n < 3} { error "elt::regular_wl: n must be an integer >= 3, got '$n'" }
    check_positive a1 $a1
    check_positive a2 $a2
    set t [expr {2.0 * tan(acos(-1) / $n)}]
    set sides {}
    for {set i 0} {$i < $n} {incr i} { lappend sides [list $t $a1 $a2] }
    return [wedge_sum $sides]
}

# elt::annular_sides din L -> the eight sectors {t a1 a2} of the drawn ring
proc elt::annular_sides {din L} {
    set g [annular_geom $din $L]
    dict with g {}
    set r2 [expr {sqrt(2.0)}]
    set ad [expr {(2.0 * $ri - $ci) / $r2}]
    set ts [expr {2.0 * ($ri - $ci) / $ri}]
    set td [expr {$ci * $r2 / $ad}]
    set sides {}
    for {set i 0} {$i < 4} {incr i} {
        lappend sides [list $ts $ri $ro] [list $td $ad [expr {$ad + $ld}]]
    }
    return $sides
}

# elt::annular_wl din L a -> effective W/L of the drawn octagonal ring
proc elt::annular_wl {din L a} {
    variable d8; variable ka_an; variable pa_an
    check_arm $a $L
    set g [annular_geom $din $L]
    set w [wedge_sum [annular_sides $din $L]]
    return [expr {$w - 8.0 * $d8 * [dict get $g ri] / [dict get $g ro] - $ka_an * pow($a / $L, $pa_an)}]
}

proc elt::annular_w {din L a} {
    return [expr {[annular_wl $din $L $a] * $L}]
}

# elt::annular_din W L a ?dinmin? -> across-flats opening (um, 0.01 grid)
# whose drawn ring gives W; bisection on the forward form over the grid
# (the corner cuts are snapped, so W is not a smooth function of din).
# Fails loudly below dinmin.
proc elt::annular_din {W L a {dinmin 0.0}} {
    variable grid
    check_positive W $W
    check_positive L $L
    check_arm $a $L
    set lo 1
    while {[catch {annular_w [expr {$lo * $grid}] $L $a} w0]} {
        incr lo
        if {$lo > 10} { error "elt::annular_din: no drawable ring at L $L um" }
    }
    if {$w0 >= $W} {
        error [format "elt::annular_din: W=%s um at L=%s um needs din below %.3f um, below the least opening %s um" \
                   $W $L [expr {$lo * $grid}] $dinmin]
    }
    set hi $lo
    while {[annular_w [expr {$hi * $grid}] $L $a] < $W} {
        set hi [expr {$hi * 2}]
        if {$hi > 1e6} { error "elt::annular_din: W=$W um is out of reach" }
    }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[annular_w [expr {$mid * $grid}] $L $a] < $W} { set lo $mid } else { set hi $mid }
    }
    # the nearer of the two grid points
    set wl [annular_w [expr {$lo * $grid}] $L $a]
    set wh [annular_w [expr {$hi * $grid}] $L $a]
    set k [expr {($W - $wl) < ($wh - $W) ? $lo : $hi}]
    return [snap_din annular $W $L [expr {$k * $grid}] $dinmin]
}

# ---------------------------------------------------------------- Magic's W

# elt::magic_w shape din L a -> the W that Magic's extraction gives for
# the ring as draw::elt_square / draw::elt_annular and draw::elt_arm draw
# it (Gaddra specification §5.6): see elt/README.md for how it was found.
proc elt::magic_w {shape din L a} {
    check_positive din $din
    check_positive L $L
    check_arm $a $L
    switch -- $shape {
        square {
            # mean of the inner and outer perimeters, less half the arm's width
            return [expr {(4.0 * $din + 4.0 * ($din + 2.0 * $L) - $a) / 2.0}]
        }
        annular {
            # mean of the drawn octagons' perimeters (45-degree sides at
            # their true length); the arm, centred on the top side, takes
            # nothing off (measured: Magic gave the same w with and without it)
            set g [annular_geom $din $L]
            set r2 [expr {sqrt(2.0)}]
            set pi [expr {8.0 * ([dict get $g ri] - [dict get $g ci]) + 4.0 * $r2 * [dict get $g ci]}]
            set po [expr {8.0 * ([dict get $g ro] - [dict get $g co]) + 4.0 * $r2 * [dict get $g co]}]
            return [expr {($pi + $po) / 2.0}]
        }
        default { error "elt::magic_w: shape must be square or annular, got '$shape'" }
    }
}
