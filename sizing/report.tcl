# The report of the sizing run (Gaddra specification §4.2): sz::report
# writes report.md from the figures of sz::run.  Sourced by sizing.tcl.
# Each figure is one table row | `key` | value | unit | what |, which
# sz::parse_report (sizing/lib.tcl) reads back.

# sz::fmtv key value -- integers for counts, else four significant digits
proc sz::fmtv {key v} {
    if {[regexp {^out_.*_n(_odd)?$|^fit_pfet_nf$|^chk_size[0-9]$} $key]} { return [format %d [expr {int(round($v))}]] }
    return [format %.4g $v]
}

# sz::report F meta -> Markdown text
proc sz::report {F meta} {
    set t ""
    set row [list apply {{F key unit what} {
        if {![dict exists $F $key]} { error "report: no figure $key" }
        return "| `$key` | [sz::fmtv $key [dict get $F $key]] | $unit | $what |\n"
    }}]
    set head "| figure | value | unit | what |\n|---|---|---|---|\n"
    set L [gad::F elt_l]
    set fw [dict get $F w_pfet_finger]
    set cw [dict get $F w_pfet_cell_finger]
    set nfr $plan::nf_ref
    set wref [expr {$nfr * $fw}]
    append t "# Logical effort for SKY130 ELTs (Gaddra specification §4.2)\n\n"
    append t "Made by `[dict get $meta command]` on the tree of commit [dict get $meta commit][dict get $meta dirty],\n"
    append t "with [dict get $meta ngspice] (one thread per run) and Magic [dict get $meta magic], kit models\n"
    append t "`\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` section tt, 25 C, 1.80 V.\n"
    append t "Every device was painted by `sizing/devices.tcl` with the cells' drawing procedures\n"
    append t "(`cells/draw.tcl`) and extracted with R and C by `signoff/extract.tcl` (mode pex), as the\n"
    append t "cells are; `gad_inv_x1` is its own extraction (`make CELL=gad_inv_x1 pex`).  Method, and\n"
    append t "what was and was not simulated: `sizing/README.md`.  `make sizing` reruns this and compares\n"
    append t "every figure below with this file within [expr {100 * $sz::tol}]% (`sizing/sizing.tcl check`).\n\n"
    append t "No radiation or silicon results are claimed: total-dose behaviour was not simulated.\n\n"

    append t "## Devices as extracted\n\n$head"
    append t [{*}$row $F w_elt_magic um "ELT nfet_01v8 (square ring, inner opening $plan::elt_din um, L $L um, exit arm [gad::F elt_arm] um, as gad_inv_x1 draws it): W as Magic extracts it"]
    append t [{*}$row $F w_elt_proc um "the same ring's W from the ELT procedure `elt::square_w` of `elt/elt.tcl` at this commit[dict get $meta kc]"]
    append t [{*}$row $F wl_elt_magic - "ELT W/L, Magic's W"]
    append t [{*}$row $F wl_elt_proc - "ELT W/L, the procedure's W"]
    append t [{*}$row $F w_pfet_finger um "pfet_01v8_hvt finger W (L [gad::F pfet_l] um) of the P/N sweep, the reference inverter and the stacks' pull-ups: nf such fingers"]
    append t [{*}$row $F w_pfet_cell_finger um "gad_inv_x1's pfet_01v8_hvt finger W, as extracted from the cell (two fingers)"]
    append t [{*}$row $F w_nrect um "rectangular nfet_01v8 of the ELT's Magic W and L (gate-capacitance comparison only)"]
    foreach {st k what} {sep2 2 "separate rings" sep3 3 "separate rings" nest2 2 "nested rings" nest3 3 "nested rings"} {
        for {set j 1} {$j <= $k} {incr j} {
            append t [{*}$row $F w_${st}_$j um "$k-high stack, $what: ring W as Magic extracts it, W no. $j counting from the least"]
        }
    }

    append t "\n## Drive per unit W/L\n\n"
    append t "R_eff: one device switches a load capacitor of [join $plan::drive_loads { and }] fF from the rail after an\n"
    append t "ideal 10 ps gate step; R_eff = (t50 at [lindex $plan::drive_loads 1] fF - t50 at [lindex $plan::drive_loads 0] fF) / (ln 2 x [expr {[lindex $plan::drive_loads 1] - [lindex $plan::drive_loads 0]}] fF),\n"
    append t "so the device's own capacitance drops out.  R_eff x W/L is the resistance of one square (less is\n"
    append t "stronger).  I_on: |VGS| = |VDS| = 1.80 V.  Falling edge: the nfet pulls its drain down; rising edge:\n"
    append t "the pfet pulls its drain up (the 2-finger pfet, W [expr {2 * $fw}] um).  \"inner drain\": the ELT's drain is\n"
    append t "the diffusion inside the ring, as in the cells; \"outer drain\": the same ELT with drain and source swapped.\n"
    append t "Every simulation here runs the extracted netlist, whose ELT carries Magic's W; the rows \"the\n"
    append t "procedure's W\" divide the same simulated figures by the procedure's W/L instead: no device of the\n"
    append t "procedure's W was simulated.\n\n$head"
    append t [{*}$row $F reff_n_x_wl_magic kohm "ELT, inner drain, falling edge: R_eff x W/L, Magic's W"]
    append t [{*}$row $F reff_n_x_wl_proc kohm "ELT, inner drain, falling edge: R_eff x W/L, the procedure's W"]
    append t [{*}$row $F reff_no_x_wl_magic kohm "ELT, outer drain, falling edge: R_eff x W/L, Magic's W"]
    append t [{*}$row $F reff_no_x_wl_proc kohm "ELT, outer drain, falling edge: R_eff x W/L, the procedure's W"]
    append t [{*}$row $F reff_r_x_wl_magic kohm "rectangular nfet, falling edge: R_eff x W/L"]
    append t [{*}$row $F reff_p_x_wl_magic kohm "hvt pfet, rising edge: R_eff x W/L"]
    append t [{*}$row $F ion_n_per_wl_magic uA "ELT, inner drain: I_on / (W/L), Magic's W"]
    append t [{*}$row $F ion_n_per_wl_proc uA "ELT, inner drain: I_on / (W/L), the procedure's W"]
    append t [{*}$row $F ion_no_per_wl_magic uA "ELT, outer drain: I_on / (W/L), Magic's W"]
    append t [{*}$row $F ion_no_per_wl_proc uA "ELT, outer drain: I_on / (W/L), the procedure's W"]
    append t [{*}$row $F ion_r_per_wl_magic uA "rectangular nfet: I_on / (W/L)"]
    append t [{*}$row $F ion_p_per_wl_magic uA "hvt pfet: I_on / (W/L)"]
    append t [{*}$row $F drive_ratio - "pfet R_eff x W/L over the ELT's (inner drain), Magic's W: the pfet W per unit of ELT W that gives equal R_eff"]
    append t [{*}$row $F drive_ratio_proc - "the same with the procedure's W for the ELT"]

    append t "\n## Gate capacitance\n\n"
    append t "Charge into the gate as it ramps from off to on (0.2 ns), drain, source and body at rest (0 V for\n"
    append t "the nfets, VDD for the pfet), over 1.80 V.  It holds the BSIM model's gate charge, which the model\n"
    append t "computes from the extracted W and L, and the extracted poly's own capacitance (ring, exit arm, pad).\n\n$head"
    append t [{*}$row $F cg_n fF "ELT gate"]
    append t [{*}$row $F cg_r fF "rectangular nfet gate of the same Magic W and L"]
    append t [{*}$row $F cg_n_per_w_magic fF/um "ELT gate per um of Magic's W"]
    append t [{*}$row $F cg_n_per_w_proc fF/um "ELT gate per um of the procedure's W"]
    append t [{*}$row $F cg_r_per_w fF/um "rectangular gate per um of W"]
    append t [{*}$row $F cg_n_over_r - "ELT ring over the rectangular gate of the same W"]
    append t [{*}$row $F cg_p fF "hvt pfet gate, 2 fingers"]
    append t [{*}$row $F cg_p_per_w fF/um "hvt pfet gate per um of W"]

    append t "\n## Inverter: parasitic delay and gamma\n\n"
    append t "Delay model d = tau (g h + p).  The reference inverter is the ELT with a pfet of $nfr fingers\n"
    append t "([format %.2f $wref] um, P/N [sz::fmtv x [dict get $F pn_nf$nfr]]).  A chain: an ideal 50 ps ramp drives a driver inverter,\n"
    append t "which drives the inverter under test, which drives h copies of itself; each copy's output carries h\n"
    append t "times a copy's static gate capacitance (ELT plus pfet), standing for the next stage.  Delay 50%-50%\n"
    append t "from the input of the inverter under test, for h = $plan::fanouts; a least-squares line through the mean\n"
    append t "of the rise and fall delays gives tau (its slope) and p (its intercept over tau).  gamma is defined here\n"
    append t "as the ratio of the inverter's output (diffusion) capacitance to its input (gate) capacitance, the\n"
    append t "usual meaning in logical-effort work, where p_inv = gamma in the plain RC model; the P/N width ratio,\n"
    append t "which some texts also call gamma, is the next section's.  Output capacitance: charge into the output\n"
    append t "node ramped 0 to 1.80 V with both devices held off; input capacitance: charge into the input over its\n"
    append t "edges in the chain at h = [lindex $plan::fanouts 0].  gad_inv_x1 (the cell, 2 x $cw um pfet, with its own wiring) is\n"
    append t "measured on the same bench; the sweep's devices below are drawn without a cell's wiring, and its finger of $cw um\n"
    append t "lies between the points of the first refinement.\n"
    append t "p_inv comes out about [format %.0f [expr {[dict get $F p_inv_ref] / [dict get $F gamma_ref]}]] times gamma: the measured delay also holds the time the input edge\n"
    append t "takes to turn the devices on, which the plain RC model leaves out.\n\n$head"
    append t [{*}$row $F tau_ref ps "tau: slope of the mean delay against h"]
    append t [{*}$row $F p_inv_ref - "p_inv: parasitic delay of the reference inverter (mean of rise and fall)"]
    append t [{*}$row $F p_inv_fall_ref - "the same, falling output alone, in units of tau"]
    append t [{*}$row $F p_inv_rise_ref - "the same, rising output alone, in units of tau"]
    append t [{*}$row $F g_fall_inv - "the reference inverter's falling-output slope over tau"]
    append t [{*}$row $F g_rise_inv - "the reference inverter's rising-output slope over tau"]
    append t [{*}$row $F cin_ref fF "input capacitance of the reference inverter"]
    append t [{*}$row $F cout_ref fF "output capacitance of the reference inverter"]
    append t [{*}$row $F gamma_ref - "gamma = output over input capacitance, reference inverter"]
    append t [{*}$row $F cd_n fF "ELT drain (inner) capacitance, device off"]
    append t [{*}$row $F cd_no fF "ELT outer diffusion (as drain) capacitance, device off"]
    append t [{*}$row $F cd_r fF "rectangular nfet drain capacitance, device off"]
    append t [{*}$row $F cd_p fF "hvt pfet drain capacitance (2 fingers, shared drain), device off"]
    append t [{*}$row $F cd_n_over_cg_n - "ELT: drain over gate capacitance"]
    append t [{*}$row $F cd_p_over_cg_p - "hvt pfet: drain over gate capacitance"]
    append t [{*}$row $F tau_cell ps "gad_inv_x1: tau on the same bench"]
    append t [{*}$row $F p_inv_cell - "gad_inv_x1: parasitic delay, in its own tau"]
    append t [{*}$row $F cin_cell fF "gad_inv_x1: input capacitance"]
    append t [{*}$row $F fo4_fall_cell ps "gad_inv_x1: fanout-4 falling-output delay on this bench"]
    append t [{*}$row $F fo4_rise_cell ps "gad_inv_x1: fanout-4 rising-output delay on this bench"]
    append t [{*}$row $F fo4_avg_cell ps "gad_inv_x1: fanout-4 mean delay on this bench"]

    append t "\n## P/N ratio\n\n"
    append t "P/N = pfet W / ELT W, with N the ELT's Magic W ([sz::fmtv x [dict get $F w_elt_magic]] um; the procedure's W is\n"
    append t "[sz::fmtv x [dict get $F w_elt_proc]] um, and the `_proc` rows give P/N over it).  Inverters of the ELT and a pfet of nf\n"
    append t "fingers of $fw um, nf = $plan::pfet_nf, each in a fanout-4 chain of its own kind (driver, inverter\n"
    append t "under test, four loads, as above).  The least mean delay on that sweep: a parabola through the least\n"
    append t "point and its two neighbours, its vertex; on the refinements below: the least of a least-squares\n"
    append t "parabola through all their points (the curve is flat near its least, where neighbouring points differ\n"
    append t "by less than their scatter about it).  Equal rise and fall: where rise minus fall crosses zero, linear between\n"
    append t "points.  The finger steps of that sweep are coarse near the least mean delay, and its odd finger\n"
    append t "counts leave one drain column unshared (more output capacitance: compare nf = 2 and 3), so two\n"
    append t "refinements sweep one even finger count each, the same way:"
    foreach {nf fs} $plan::refinements { append t " $nf fingers of [join $fs {, }] um;" }
    append t "\nevery drain column is shared by two fingers at every point, as in gad_inv_x1's two.  The first\n"
    append t "refinement (gad_inv_x1's two fingers) gives the P/N for least mean delay and the output stages' unit\n"
    append t "inverter.  Fingers longer than $plan::fit_finger um do not fit gad_inv_x1's height, so the best that fits\n"
    append t "is also given (the `fit_` rows: over both refinements, the least point or, past it, the longest\n"
    append t "finger that fits).\n\n$head"
    foreach nf $plan::pfet_nf {
        append t [{*}$row $F pn_nf$nf - "P/N of nf = $nf ([format %.2f [expr {$nf * $fw}]] um)"]
        append t [{*}$row $F fo4_fall_nf$nf ps "nf = $nf: fanout-4 falling-output delay"]
        append t [{*}$row $F fo4_rise_nf$nf ps "nf = $nf: fanout-4 rising-output delay"]
        append t [{*}$row $F fo4_avg_nf$nf ps "nf = $nf: fanout-4 mean delay"]
        append t [{*}$row $F cin_nf$nf fF "nf = $nf: input capacitance"]
        append t [{*}$row $F gamma_nf$nf - "nf = $nf: gamma (output over input capacitance)"]
    }
    append t [{*}$row $F pn_least_avg_coarse - "P/N of least mean fanout-4 delay on that sweep (odd and even finger counts mixed)"]
    append t [{*}$row $F fo4_avg_least_coarse ps "mean fanout-4 delay there (linear between the points)"]
    foreach {nf fs} $plan::refinements {
        set j 0
        foreach f $fs {
            incr j
            set r r${nf}_$j
            append t [{*}$row $F pn_$r - "refinement: P/N of $nf x $f um"]
            append t [{*}$row $F fo4_fall_$r ps "$nf x $f um: fanout-4 falling-output delay"]
            append t [{*}$row $F fo4_rise_$r ps "$nf x $f um: fanout-4 rising-output delay"]
            append t [{*}$row $F fo4_avg_$r ps "$nf x $f um: fanout-4 mean delay"]
            append t [{*}$row $F cin_$r fF "$nf x $f um: input capacitance"]
        }
        append t [{*}$row $F pn_least_avg_nf$nf - "$nf fingers: P/N of least mean delay (Magic's ELT W)"]
        append t [{*}$row $F wp_least_avg_nf$nf um "$nf fingers: pfet W of least mean delay"]
        append t [{*}$row $F finger_least_avg_nf$nf um "$nf fingers: its finger W"]
        append t [{*}$row $F fo4_avg_least_nf$nf ps "$nf fingers: mean fanout-4 delay there (on the fitted parabola)"]
        append t [{*}$row $F wp_within1pct_lo_nf$nf um "$nf fingers: least pfet W at which the fitted mean delay is within 1% of its least"]
        append t [{*}$row $F wp_within1pct_hi_nf$nf um "$nf fingers: greatest such pfet W"]
    }
    set nf1 [lindex $plan::refinements 0]
    append t [{*}$row $F pn_least_avg - "P/N for least mean delay ($nf1 fingers, as gad_inv_x1; N = Magic's ELT W)"]
    append t [{*}$row $F pn_least_avg_proc - "the same over the procedure's ELT W"]
    append t [{*}$row $F wp_least_avg um "its pfet W"]
    append t [{*}$row $F fit_pfet_w um "the best that fits gad_inv_x1's height (fingers of at most $plan::fit_finger um): pfet W"]
    append t [{*}$row $F fit_pfet_nf - "its finger count"]
    append t [{*}$row $F fit_fo4_avg ps "its mean fanout-4 delay (on the fitted parabola)"]
    append t [{*}$row $F pn_equal - "P/N of equal rise and fall delay, on the sweep of $fw um fingers (Magic's ELT W)"]
    append t [{*}$row $F pn_equal_proc - "the same over the procedure's ELT W"]
    append t [{*}$row $F wp_equal um "pfet W of equal rise and fall"]
    append t [{*}$row $F pn_cell - "gad_inv_x1 as drawn (2 x $cw um over Magic's ELT W)"]

    append t "\n## Logical effort of ELT stacks\n\n"
    append t "NAND-type gates: a 2- or 3-high ELT stack pulls down, and one pfet of $nfr x $fw um per input (the\n"
    append t "reference inverter's) pulls up, in parallel.  Separate rings: each ELT is gad_inv_x1's, on an island of\n"
    append t "its own; the outer source of one is linked on li1 to the inner drain of the next; the first one's inner\n"
    append t "drain is the output, the last one's outer diffusion is VGND.  Nested rings: concentric rings on one\n"
    append t "island, the innermost around the output drain (opening $plan::elt_din um), $plan::nest_gap um of uncontacted\n"
    append t "diffusion between rings, VGND outside; only the outermost ring has an exit arm.  Input 1 is the ring\n"
    append t "next to the output (g1), input k the one next to VGND.  One input switches, the others sit at VDD.  With\n"
    append t "h = n C_in(ref) / C_in(input) for n reference-inverter loads, g = slope of the delay against n x C_in(input) / (C_in(ref) tau),\n"
    append t "and p = intercept / tau.  g_fall and g_rise use the falling or rising output's delay alone; the\n"
    append t "reference inverter's own are in the section above (for equal rings the plain RC model gives a k-high\n"
    append t "stack's g_fall = k x the inverter's, g_rise = the inverter's).\n\n$head"
    foreach {st k what} {sep2 2 "separate rings" sep3 3 "separate rings" nest2 2 "nested rings" nest3 3 "nested rings"} {
        for {set i 1} {$i <= $k} {incr i} {
            set g ${st}_g$i
            append t [{*}$row $F g_$g - "$k-high, $what, input $i: logical effort (mean of rise and fall)"]
            append t [{*}$row $F g_fall_$g - "$k-high, $what, input $i: g, falling output"]
            append t [{*}$row $F g_rise_$g - "$k-high, $what, input $i: g, rising output"]
            append t [{*}$row $F gn_fall_$g - "$k-high, $what, input $i: g, falling output, over the reference inverter's (plain RC model for equal rings: $k)"]
            append t [{*}$row $F p_$g - "$k-high, $what, input $i: parasitic delay"]
            append t [{*}$row $F cin_$g fF "$k-high, $what, input $i: input capacitance"]
        }
    }

    append t "\n## Output stages\n\n"
    append t "An inverter chain from a unit inverter (the ELT and a pfet at the P/N for least mean delay, as\n"
    append t "two fingers; input capacitance interpolated on that refinement) to each load of Gaddra specification §7.4, with the measured\n"
    append t "tau and p_inv: path effort H = C_load / C_in(unit) (inverters, G = 1), stage count N of least\n"
    append t "N H^(1/N) + N p_inv (1 to 12 stages), stage effort f = H^(1/N), delay (N f + N p_inv) tau.  The adder\n"
    append t "and compressor outputs (SUM and COUT of gad_ha_x1 and gad_fa_x1; SUM, CARRY and COUT of gad_cmp42_x1)\n"
    append t "all face this load range; none of these cells is drawn yet, so the chain starts at the unit inverter\n"
    append t "that the cell's internal gate drives, and that gate's own logical effort is not in H.  A mirror adder's\n"
    append t "carry and sum gates give the complement, so an odd stage count restores the polarity: the `_odd` rows\n"
    append t "give the best odd N.  The `buf_` rows size that odd chain for the greatest load (stage 1 is the unit\n"
    append t "inverter; ELT W as Magic's W, drawn as one or more rings; pfet W at the P/N for least mean delay).  The\n"
    append t "`chk_` rows check the model: a chain of 1, then `chk_size2`, then `chk_size3` whole reference inverters\n"
    append t "in parallel into the greatest load, simulated, against d = tau sum (h_i + p_inv), where tau and p_inv\n"
    append t "are the reference inverter's, fitted at fanouts $plan::fanouts.\n\n$head"
    append t [{*}$row $F cin_unit fF "input capacitance of the unit inverter at the P/N for least mean delay"]
    append t [{*}$row $F rho_best - "stage effort of least delay for an inverter chain with this p_inv: rho (ln rho - 1) = p_inv"]
    foreach cl $sz::loads {
        set k [sz::ltag $cl]
        append t [{*}$row $F out_${k}_h - "load $cl pF: path effort H"]
        append t [{*}$row $F out_${k}_n - "load $cl pF: stages N of least delay"]
        append t [{*}$row $F out_${k}_f - "load $cl pF: stage effort at that N"]
        append t [{*}$row $F out_${k}_delay ps "load $cl pF: chain delay at that N (estimate)"]
        append t [{*}$row $F out_${k}_n_odd - "load $cl pF: best odd N"]
        append t [{*}$row $F out_${k}_f_odd - "load $cl pF: stage effort at the best odd N"]
        append t [{*}$row $F out_${k}_delay_odd ps "load $cl pF: chain delay at the best odd N (estimate)"]
    }
    set k [sz::ltag [lindex $sz::loads end]]
    for {set i 1} {[dict exists $F buf_s$i]} {incr i} {
        append t [{*}$row $F buf_s$i - "odd chain into [lindex $sz::loads end] pF: stage $i size, times the unit inverter"]
        append t [{*}$row $F buf_wn$i um "stage $i: ELT W (Magic's)"]
        append t [{*}$row $F buf_wp$i um "stage $i: pfet W"]
    }
    append t [{*}$row $F chk_size2 - "check chain: stage 2, reference inverters in parallel"]
    append t [{*}$row $F chk_size3 - "check chain: stage 3, reference inverters in parallel"]
    append t [{*}$row $F chk_delay_sim ps "check chain: simulated mean delay into [lindex $sz::loads end] pF"]
    append t [{*}$row $F chk_delay_le ps "check chain: the logical-effort estimate"]
    append t [{*}$row $F chk_le_over_sim - "estimate over simulation"]

    append t "\n## Recommendation for gad_inv_x1\n\n"
    set wp [dict get $F wp_least_avg]
    set nf1 [lindex $plan::refinements 0]
    set fwp [expr {$wp / $nf1}]
    dict set F rec_pfet_w_inv_x1 $wp
    dict set F rec_pfet_w_fit_inv_x1 [dict get $F fit_pfet_w]
    append t "At its current ELT (Magic's W [sz::fmtv x [dict get $F w_elt_magic]] um), the least mean fanout-4 delay on this bench\n"
    append t "comes at a pfet of [sz::fmtv x $wp] um in all, as $nf1 fingers of [format %.3f $fwp] um (P/N [sz::fmtv x [dict get $F pn_least_avg]]; [sz::fmtv x [dict get $F pn_least_avg_proc]]\n"
    append t "over the procedure's ELT W), against the 2 x $cw um drawn now (P/N [sz::fmtv x [dict get $F pn_cell]]):\n"
    append t "[sz::fmtv x [dict get $F fo4_avg_least_nf$nf1]] ps (fitted) against [sz::fmtv x [dict get $F fo4_avg_nf2]] ps at the sweep's 2 x $fw um (simulated).  The fitted mean delay stays within 1% of its least\n"
    append t "from [sz::fmtv x [dict get $F wp_within1pct_lo_nf$nf1]] to [sz::fmtv x [dict get $F wp_within1pct_hi_nf$nf1]] um ($nf1 fingers).\n"
    if {$fwp > $plan::fit_finger} {
        append t "Those fingers are longer than the $plan::fit_finger um that the cell's height allows.  "
    }
    append t "Within that height, the least\n"
    append t "mean delay of the refinements is [sz::fmtv x [dict get $F fit_fo4_avg]] ps, at [sz::fmtv x [dict get $F fit_pfet_w]] um in [sz::fmtv x [dict get $F fit_pfet_nf]] fingers.\n"
    # the total widths that both refinements swept: fewer or more fingers
    set same {}
    lassign $plan::refinements na fa nb fb
    set ja 0
    foreach f1 $fa {
        incr ja
        set jb 0
        foreach f2 $fb {
            incr jb
            if {abs($na * $f1 - $nb * $f2) < 1e-6} {
                lappend same [list [expr {$na * $f1}] [dict get $F fo4_avg_r${na}_$ja] [dict get $F fo4_avg_r${nb}_$jb]]
            }
        }
    }
    if {[llength $same]} {
        append t "At the total widths that both refinements swept ("
        append t "[join [lmap x $same {format %.2f [lindex $x 0]}] {, }] um), $nb fingers gave "
        append t "[join [lmap x $same {sz::fmtv x [lindex $x 2]}] {, }] ps against $na fingers' "
        append t "[join [lmap x $same {sz::fmtv x [lindex $x 1]}] {, }] ps.\n"
    }
    append t "Equal rise and fall would need a pfet of [sz::fmtv x [dict get $F wp_equal]] um.\n\n$head"
    append t [{*}$row $F rec_pfet_w_inv_x1 um "recommended pfet total W for gad_inv_x1 at its current ELT: least mean delay, $nf1 fingers"]
    append t [{*}$row $F rec_pfet_w_fit_inv_x1 um "the pfet total W of least mean delay within the cell's height (fingers of at most $plan::fit_finger um)"]
    return $t
}
