# The sizing plan (Gaddra specification §4.2): which test devices
# sizing/devices.tcl draws and which points sizing/sizing.tcl simulates.
# Sourced by both (Magic Tcl and plain tclsh).  Lengths in microns.
namespace eval plan {
    # the inverter's ELT, as gad_inv_x1 draws it (tech/figures.tcl):
    # inner opening, gate length and exit arm
    variable elt_din 0.30
    # the P/N sweep: pfets of nf fingers of sweep_finger (1.26 um, the
    # finger gad_inv_x1 drew before its resize), so that
    # P/N = nf x 1.26 / 1.725 (pfet W over the ELT's Magic-extracted W)
    variable pfet_nf {1 2 3 4 6 8 10 12 14}
    # the finger count of the reference inverter (the unit of the
    # logical-effort measurements and the pull-ups of the stacks): one of
    # pfet_nf
    variable nf_ref 3
    # the refinements near the least mean delay: for each finger count nf
    # (even: each drain column is shared by two fingers, as in
    # gad_inv_x1's two; an odd count leaves one drain column unshared),
    # pfets of nf fingers of each W (um), each in a fanout-4 chain.  The
    # first one, gad_inv_x1's two fingers, gives the P/N for least mean
    # delay; its longer fingers do not fit the cell's height (fit_finger)
    variable refinements {2 {1.05 1.26 1.47 1.68 1.89 2.10 2.31 2.52} 4 {0.84 0.945 1.05 1.155 1.26 1.365}}
    # the finger W of the P/N sweep (and of the reference inverter and the
    # stacks' pull-ups)
    variable sweep_finger 1.26
    # the longest pfet finger that gad_inv_x1's height allows (its
    # cells/gad_inv_x1/gad_inv_x1.tcl pfet_w)
    variable fit_finger 1.595
    # gad_inv_x1's pfet finger (it draws 2 x 1.595 um); the cell itself is
    # also measured, and sizing.tcl fails unless its extracted pfets are
    # two of this W
    variable cell_pfet_finger 1.595
    # fanouts (copies of the reference inverter) of the delay-versus-effort
    # fits
    variable fanouts {1 2 4}
    # middle diffusion between nested rings (no contact), as in facts.md
    variable nest_gap 0.30
    # drive: two load capacitors (fF) on the single device, ideal gate step
    variable drive_loads {20 60}
}

# plan::snap v -- to the 0.005 um drawing grid
proc plan::snap {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

# plan::pfet_name nf finger -- cell name of a pfet test device
proc plan::pfet_name {nf finger} { return "sz_pfet${nf}_[string map {. p} [format %.3f $finger]]" }

# plan::elt_mean_w din L a -- the mean perimeter of a square ring less the
# arm's share, 4 (din + L) - a/2: what Magic's extraction gives for the ring
# (the report checks it against the extracted W); used only to place the
# P/N points
proc plan::elt_mean_w {din L a} { return [expr {4.0 * ($din + $L) - $a / 2.0}] }
