# ELT aspect ratio, first form (Gaddra specification §5.1, §5.2).
#
# A square enclosed-layout transistor: a closed poly ring of width L
# around a square inner diffusion of side din (the drain), inside an
# outer diffusion (the source).  The channel is split the way the works
# cited by the reference paper split it (Giraldo et al. 2000, "Aspect
# ratio calculation in n-channel MOSFETs with a gate-enclosed layout";
# Vaz et al. 2015, "Techniques for square ELT simulation"):
#
#   * four straight gate edges, each a din x L rectangle with current
#     flowing straight across it:          W/L = din / L each;
#   * four corner squares of L x L, each counted as Kc squares of
#     conductance;
#   * the exit arm, a poly strip of width a that carries the gate out
#     across the source: it covers a length a of the outer (source) edge,
#     which then drives no current, so it takes a/(2L) squares away.
#
#   (W/L)eff = 4 din / L + 4 Kc - a / (2 L)          W = (W/L)eff * L
#
# Kc = 1 here.  With it the form equals what Magic's extractor gives for
# a drawn ELT, W = (inner perimeter + outer perimeter - a) / 2: for the
# inverter's ELT (din 0.30, L 0.15, a 0.15) both give 1.725 um, read
# from build/gad_inv_x1/gad_inv_x1.lvs.spice after `make CELL=gad_inv_x1 lvs`.
# The corner constant of a Laplace solve of the drawn channel, the
# annular (logarithmic) form and the ten-geometry sweep of §5.3 are not
# built yet; they stand on the unmet list.
#
# All lengths in microns.

namespace eval elt {
    variable Kc 1.0
    variable grid 0.01   ;# din is snapped to 0.01 um so that din/2 lies on the 0.005 um grid
}

# elt::square_wl din L a -> effective W/L of a square ELT whose exit arm is a wide.
proc elt::square_wl {din L a} {
    variable Kc
    elt::check_positive din $din
    elt::check_positive L $L
    elt::check_positive a $a
    return [expr {4.0 * $din / $L + 4.0 * $Kc - $a / (2.0 * $L)}]
}

# elt::square_w din L a -> effective W (um).
proc elt::square_w {din L a} {
    return [expr {[elt::square_wl $din $L $a] * $L}]
}

# elt::square_din W L a ?dinmin? -> inner-diffusion side (um) that gives W.
# Inverse of elt::square_w, snapped to the 0.01 um grid.  Fails loudly
# when the W asked for needs an opening smaller than dinmin: it never
# corrects the value and carries on.
proc elt::square_din {W L a {dinmin 0.0}} {
    variable grid
    elt::check_positive W $W
    elt::check_positive L $L
    elt::check_positive a $a
    # solve W = L * (4 din / L + 4 Kc - a / (2 L)) for din, exit-arm term
    # included, by bisection on the forward form (elt::square_w)
    set lo 0.0
    set hi [expr {$W}]
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[elt::square_w $mid $L $a] < $W} { set lo $mid } else { set hi $mid }
    }
    set din [expr {round($hi / $grid) * $grid}]
    if {$din <= 0 || $din < $dinmin - 1e-9} {
        error "elt::square_din: W=$W um at L=$L um needs din=$din um, below the least opening $dinmin um"
    }
    return [format %.3f $din]
}

proc elt::check_positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "elt: $name must be a positive number of microns, got '$value'"
    }
}
