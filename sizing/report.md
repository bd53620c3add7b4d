# Logical effort for SKY130 ELTs (Gaddra specification §4.2)

Made by `make sizing-update` on the tree of commit 6611911,
with ngspice-45 (one thread per run) and Magic 8.3.629, kit models
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` section tt, 25 C, 1.80 V.
Every device was painted by `sizing/devices.tcl` with the cells' drawing procedures
(`cells/draw.tcl`) and extracted with R and C by `signoff/extract.tcl` (mode pex), as the
cells are; `gad_inv_x1` is its own extraction (`make CELL=gad_inv_x1 pex`).  Method, and
what was and was not simulated: `sizing/README.md`.  `make sizing` reruns this and compares
every figure below with this file within 1.0% (`sizing/sizing.tcl check`).

No radiation or silicon results are claimed: total-dose behaviour was not simulated.

## Devices as extracted

| figure | value | unit | what |
|---|---|---|---|
| `w_elt_magic` | 1.725 | um | ELT nfet_01v8 (square ring, inner opening 0.30 um, L 0.15 um, exit arm 0.15 um, as gad_inv_x1 draws it): W as Magic extracts it |
| `w_elt_proc` | 1.532 | um | the same ring's W from the ELT procedure `elt::square_w` of `elt/elt.tcl` at this commit (corner constant Kc = 0.5586) |
| `wl_elt_magic` | 11.5 | - | ELT W/L, Magic's W |
| `wl_elt_proc` | 10.21 | - | ELT W/L, the procedure's W |
| `w_pfet_finger` | 1.26 | um | pfet_01v8_hvt finger W (L 0.15 um) of the P/N sweep, the reference inverter and the stacks' pull-ups: nf such fingers |
| `w_pfet_cell_finger` | 1.595 | um | gad_inv_x1's pfet_01v8_hvt finger W, as extracted from the cell (two fingers) |
| `w_nrect` | 1.725 | um | rectangular nfet_01v8 of the ELT's Magic W and L (gate-capacitance comparison only) |
| `w_sep2_1` | 1.725 | um | 2-high stack, separate rings: ring W as Magic extracts it, W no. 1 counting from the least |
| `w_sep2_2` | 1.725 | um | 2-high stack, separate rings: ring W as Magic extracts it, W no. 2 counting from the least |
| `w_sep3_1` | 1.725 | um | 3-high stack, separate rings: ring W as Magic extracts it, W no. 1 counting from the least |
| `w_sep3_2` | 1.725 | um | 3-high stack, separate rings: ring W as Magic extracts it, W no. 2 counting from the least |
| `w_sep3_3` | 1.725 | um | 3-high stack, separate rings: ring W as Magic extracts it, W no. 3 counting from the least |
| `w_nest2_1` | 1.8 | um | 2-high stack, nested rings: ring W as Magic extracts it, W no. 1 counting from the least |
| `w_nest2_2` | 5.325 | um | 2-high stack, nested rings: ring W as Magic extracts it, W no. 2 counting from the least |
| `w_nest3_1` | 1.8 | um | 3-high stack, nested rings: ring W as Magic extracts it, W no. 1 counting from the least |
| `w_nest3_2` | 5.4 | um | 3-high stack, nested rings: ring W as Magic extracts it, W no. 2 counting from the least |
| `w_nest3_3` | 8.925 | um | 3-high stack, nested rings: ring W as Magic extracts it, W no. 3 counting from the least |

## Drive per unit W/L

R_eff: one device switches a load capacitor of 20 and 60 fF from the rail after an
ideal 10 ps gate step; R_eff = (t50 at 60 fF - t50 at 20 fF) / (ln 2 x 40 fF),
so the device's own capacitance drops out.  R_eff x W/L is the resistance of one square (less is
stronger).  I_on: |VGS| = |VDS| = 1.80 V.  Falling edge: the nfet pulls its drain down; rising edge:
the pfet pulls its drain up (the 2-finger pfet, W 2.52 um).  "inner drain": the ELT's drain is
the diffusion inside the ring, as in the cells; "outer drain": the same ELT with drain and source swapped.
Every simulation here runs the extracted netlist, whose ELT carries Magic's W; the rows "the
procedure's W" divide the same simulated figures by the procedure's W/L instead: no device of the
procedure's W was simulated.

| figure | value | unit | what |
|---|---|---|---|
| `reff_n_x_wl_magic` | 19.89 | kohm | ELT, inner drain, falling edge: R_eff x W/L, Magic's W |
| `reff_n_x_wl_proc` | 17.66 | kohm | ELT, inner drain, falling edge: R_eff x W/L, the procedure's W |
| `reff_no_x_wl_magic` | 23.01 | kohm | ELT, outer drain, falling edge: R_eff x W/L, Magic's W |
| `reff_no_x_wl_proc` | 20.44 | kohm | ELT, outer drain, falling edge: R_eff x W/L, the procedure's W |
| `reff_r_x_wl_magic` | 20.24 | kohm | rectangular nfet, falling edge: R_eff x W/L |
| `reff_p_x_wl_magic` | 77.64 | kohm | hvt pfet, rising edge: R_eff x W/L |
| `ion_n_per_wl_magic` | 69.01 | uA | ELT, inner drain: I_on / (W/L), Magic's W |
| `ion_n_per_wl_proc` | 77.71 | uA | ELT, inner drain: I_on / (W/L), the procedure's W |
| `ion_no_per_wl_magic` | 59.56 | uA | ELT, outer drain: I_on / (W/L), Magic's W |
| `ion_no_per_wl_proc` | 67.07 | uA | ELT, outer drain: I_on / (W/L), the procedure's W |
| `ion_r_per_wl_magic` | 67.8 | uA | rectangular nfet: I_on / (W/L) |
| `ion_p_per_wl_magic` | 18.29 | uA | hvt pfet: I_on / (W/L) |
| `drive_ratio` | 3.904 | - | pfet R_eff x W/L over the ELT's (inner drain), Magic's W: the pfet W per unit of ELT W that gives equal R_eff |
| `drive_ratio_proc` | 4.396 | - | the same with the procedure's W for the ELT |

## Gate capacitance

Charge into the gate as it ramps from off to on (0.2 ns), drain, source and body at rest (0 V for
the nfets, VDD for the pfet), over 1.80 V.  It holds the BSIM model's gate charge, which the model
computes from the extracted W and L, and the extracted poly's own capacitance (ring, exit arm, pad).

| figure | value | unit | what |
|---|---|---|---|
| `cg_n` | 2.436 | fF | ELT gate |
| `cg_r` | 2.401 | fF | rectangular nfet gate of the same Magic W and L |
| `cg_n_per_w_magic` | 1.412 | fF/um | ELT gate per um of Magic's W |
| `cg_n_per_w_proc` | 1.59 | fF/um | ELT gate per um of the procedure's W |
| `cg_r_per_w` | 1.392 | fF/um | rectangular gate per um of W |
| `cg_n_over_r` | 1.015 | - | ELT ring over the rectangular gate of the same W |
| `cg_p` | 3.183 | fF | hvt pfet gate, 2 fingers |
| `cg_p_per_w` | 1.263 | fF/um | hvt pfet gate per um of W |

## Inverter: parasitic delay and gamma

Delay model d = tau (g h + p).  The reference inverter is the ELT with a pfet of 3 fingers
(3.78 um, P/N 2.191).  A chain: an ideal 50 ps ramp drives a driver inverter,
which drives the inverter under test, which drives h copies of itself; each copy's output carries h
times a copy's static gate capacitance (ELT plus pfet), standing for the next stage.  Delay 50%-50%
from the input of the inverter under test, for h = 1 2 4; a least-squares line through the mean
of the rise and fall delays gives tau (its slope) and p (its intercept over tau).  gamma is defined here
as the ratio of the inverter's output (diffusion) capacitance to its input (gate) capacitance, the
usual meaning in logical-effort work, where p_inv = gamma in the plain RC model; the P/N width ratio,
which some texts also call gamma, is the next section's.  Output capacitance: charge into the output
node ramped 0 to 1.80 V with both devices held off; input capacitance: charge into the input over its
edges in the chain at h = 1.  gad_inv_x1 (the cell, 2 x 1.595 um pfet, with its own wiring) is
measured on the same bench; the sweep's devices below are drawn without a cell's wiring, and its finger of 1.595 um
lies between the points of the first refinement.
p_inv comes out about 4 times gamma: the measured delay also holds the time the input edge
takes to turn the devices on, which the plain RC model leaves out.

| figure | value | unit | what |
|---|---|---|---|
| `tau_ref` | 13.31 | ps | tau: slope of the mean delay against h |
| `p_inv_ref` | 1.892 | - | p_inv: parasitic delay of the reference inverter (mean of rise and fall) |
| `p_inv_fall_ref` | 1.806 | - | the same, falling output alone, in units of tau |
| `p_inv_rise_ref` | 1.977 | - | the same, rising output alone, in units of tau |
| `g_fall_inv` | 0.6495 | - | the reference inverter's falling-output slope over tau |
| `g_rise_inv` | 1.35 | - | the reference inverter's rising-output slope over tau |
| `cin_ref` | 7.964 | fF | input capacitance of the reference inverter |
| `cout_ref` | 3.519 | fF | output capacitance of the reference inverter |
| `gamma_ref` | 0.4418 | - | gamma = output over input capacitance, reference inverter |
| `cd_n` | 0.9139 | fF | ELT drain (inner) capacitance, device off |
| `cd_no` | 2.248 | fF | ELT outer diffusion (as drain) capacitance, device off |
| `cd_r` | 1.608 | fF | rectangular nfet drain capacitance, device off |
| `cd_p` | 1.464 | fF | hvt pfet drain capacitance (2 fingers, shared drain), device off |
| `cd_n_over_cg_n` | 0.3751 | - | ELT: drain over gate capacitance |
| `cd_p_over_cg_p` | 0.4599 | - | hvt pfet: drain over gate capacitance |
| `tau_cell` | 13.66 | ps | gad_inv_x1: tau on the same bench |
| `p_inv_cell` | 1.795 | - | gad_inv_x1: parasitic delay, in its own tau |
| `cin_cell` | 7.585 | fF | gad_inv_x1: input capacitance |
| `fo4_fall_cell` | 57 | ps | gad_inv_x1: fanout-4 falling-output delay on this bench |
| `fo4_rise_cell` | 101.1 | ps | gad_inv_x1: fanout-4 rising-output delay on this bench |
| `fo4_avg_cell` | 79.05 | ps | gad_inv_x1: fanout-4 mean delay on this bench |

## P/N ratio

P/N = pfet W / ELT W, with N the ELT's Magic W (1.725 um; the procedure's W is
1.532 um, and the `_proc` rows give P/N over it).  Inverters of the ELT and a pfet of nf
fingers of 1.26 um, nf = 1 2 3 4 6 8 10 12 14, each in a fanout-4 chain of its own kind (driver, inverter
under test, four loads, as above).  The least mean delay on that sweep: a parabola through the least
point and its two neighbours, its vertex; on the refinements below: the least of a least-squares
parabola through all their points (the curve is flat near its least, where neighbouring points differ
by less than their scatter about it).  Equal rise and fall: where rise minus fall crosses zero, linear between
points.  The finger steps of that sweep are coarse near the least mean delay, and its odd finger
counts leave one drain column unshared (more output capacitance: compare nf = 2 and 3), so two
refinements sweep one even finger count each, the same way: 2 fingers of 1.05, 1.26, 1.47, 1.68, 1.89, 2.10, 2.31, 2.52 um; 4 fingers of 0.84, 0.945, 1.05, 1.155, 1.26, 1.365 um;
every drain column is shared by two fingers at every point, as in gad_inv_x1's two.  The first
refinement (gad_inv_x1's two fingers) gives the P/N for least mean delay and the output stages' unit
inverter.  Fingers longer than 1.595 um do not fit gad_inv_x1's height, so the best that fits
is also given (the `fit_` rows: over both refinements, the least point or, past it, the longest
finger that fits).

| figure | value | unit | what |
|---|---|---|---|
| `pn_nf1` | 0.7304 | - | P/N of nf = 1 (1.26 um) |
| `fo4_fall_nf1` | 49.88 | ps | nf = 1: fanout-4 falling-output delay |
| `fo4_rise_nf1` | 135.7 | ps | nf = 1: fanout-4 rising-output delay |
| `fo4_avg_nf1` | 92.8 | ps | nf = 1: fanout-4 mean delay |
| `cin_nf1` | 4.679 | fF | nf = 1: input capacitance |
| `gamma_nf1` | 0.4275 | - | nf = 1: gamma (output over input capacitance) |
| `pn_nf2` | 1.461 | - | P/N of nf = 2 (2.52 um) |
| `fo4_fall_nf2` | 51 | ps | nf = 2: fanout-4 falling-output delay |
| `fo4_rise_nf2` | 101.5 | ps | nf = 2: fanout-4 rising-output delay |
| `fo4_avg_nf2` | 76.26 | ps | nf = 2: fanout-4 mean delay |
| `cin_nf2` | 6.3 | fF | nf = 2: input capacitance |
| `gamma_nf2` | 0.3775 | - | nf = 2: gamma (output over input capacitance) |
| `pn_nf3` | 2.191 | - | P/N of nf = 3 (3.78 um) |
| `fo4_fall_nf3` | 58.47 | ps | nf = 3: fanout-4 falling-output delay |
| `fo4_rise_nf3` | 98.16 | ps | nf = 3: fanout-4 rising-output delay |
| `fo4_avg_nf3` | 78.32 | ps | nf = 3: fanout-4 mean delay |
| `cin_nf3` | 7.964 | fF | nf = 3: input capacitance |
| `gamma_nf3` | 0.4418 | - | nf = 3: gamma (output over input capacitance) |
| `pn_nf4` | 2.922 | - | P/N of nf = 4 (5.04 um) |
| `fo4_fall_nf4` | 63.9 | ps | nf = 4: fanout-4 falling-output delay |
| `fo4_rise_nf4` | 94.53 | ps | nf = 4: fanout-4 rising-output delay |
| `fo4_avg_nf4` | 79.22 | ps | nf = 4: fanout-4 mean delay |
| `cin_nf4` | 9.585 | fF | nf = 4: input capacitance |
| `gamma_nf4` | 0.4068 | - | nf = 4: gamma (output over input capacitance) |
| `pn_nf6` | 4.383 | - | P/N of nf = 6 (7.56 um) |
| `fo4_fall_nf6` | 78.55 | ps | nf = 6: fanout-4 falling-output delay |
| `fo4_rise_nf6` | 98.61 | ps | nf = 6: fanout-4 rising-output delay |
| `fo4_avg_nf6` | 88.58 | ps | nf = 6: fanout-4 mean delay |
| `cin_nf6` | 12.87 | fF | nf = 6: input capacitance |
| `gamma_nf6` | 0.4212 | - | nf = 6: gamma (output over input capacitance) |
| `pn_nf8` | 5.843 | - | P/N of nf = 8 (10.08 um) |
| `fo4_fall_nf8` | 93.87 | ps | nf = 8: fanout-4 falling-output delay |
| `fo4_rise_nf8` | 106.1 | ps | nf = 8: fanout-4 rising-output delay |
| `fo4_avg_nf8` | 100 | ps | nf = 8: fanout-4 mean delay |
| `cin_nf8` | 16.15 | fF | nf = 8: input capacitance |
| `gamma_nf8` | 0.4299 | - | nf = 8: gamma (output over input capacitance) |
| `pn_nf10` | 7.304 | - | P/N of nf = 10 (12.60 um) |
| `fo4_fall_nf10` | 109.6 | ps | nf = 10: fanout-4 falling-output delay |
| `fo4_rise_nf10` | 115.3 | ps | nf = 10: fanout-4 rising-output delay |
| `fo4_avg_nf10` | 112.5 | ps | nf = 10: fanout-4 mean delay |
| `cin_nf10` | 19.41 | fF | nf = 10: input capacitance |
| `gamma_nf10` | 0.436 | - | nf = 10: gamma (output over input capacitance) |
| `pn_nf12` | 8.765 | - | P/N of nf = 12 (15.12 um) |
| `fo4_fall_nf12` | 125.4 | ps | nf = 12: fanout-4 falling-output delay |
| `fo4_rise_nf12` | 125.5 | ps | nf = 12: fanout-4 rising-output delay |
| `fo4_avg_nf12` | 125.5 | ps | nf = 12: fanout-4 mean delay |
| `cin_nf12` | 22.65 | fF | nf = 12: input capacitance |
| `gamma_nf12` | 0.4409 | - | nf = 12: gamma (output over input capacitance) |
| `pn_nf14` | 10.23 | - | P/N of nf = 14 (17.64 um) |
| `fo4_fall_nf14` | 141.2 | ps | nf = 14: fanout-4 falling-output delay |
| `fo4_rise_nf14` | 136.4 | ps | nf = 14: fanout-4 rising-output delay |
| `fo4_avg_nf14` | 138.8 | ps | nf = 14: fanout-4 mean delay |
| `cin_nf14` | 25.84 | fF | nf = 14: input capacitance |
| `gamma_nf14` | 0.4453 | - | nf = 14: gamma (output over input capacitance) |
| `pn_least_avg_coarse` | 1.745 | - | P/N of least mean fanout-4 delay on that sweep (odd and even finger counts mixed) |
| `fo4_avg_least_coarse` | 77.06 | ps | mean fanout-4 delay there (linear between the points) |
| `pn_r2_1` | 1.217 | - | refinement: P/N of 2 x 1.05 um |
| `fo4_fall_r2_1` | 50.15 | ps | 2 x 1.05 um: fanout-4 falling-output delay |
| `fo4_rise_r2_1` | 107.8 | ps | 2 x 1.05 um: fanout-4 rising-output delay |
| `fo4_avg_r2_1` | 78.97 | ps | 2 x 1.05 um: fanout-4 mean delay |
| `cin_r2_1` | 5.834 | fF | 2 x 1.05 um: input capacitance |
| `pn_r2_2` | 1.461 | - | refinement: P/N of 2 x 1.26 um |
| `fo4_fall_r2_2` | 51 | ps | 2 x 1.26 um: fanout-4 falling-output delay |
| `fo4_rise_r2_2` | 101.5 | ps | 2 x 1.26 um: fanout-4 rising-output delay |
| `fo4_avg_r2_2` | 76.26 | ps | 2 x 1.26 um: fanout-4 mean delay |
| `cin_r2_2` | 6.3 | fF | 2 x 1.26 um: input capacitance |
| `pn_r2_3` | 1.704 | - | refinement: P/N of 2 x 1.47 um |
| `fo4_fall_r2_3` | 51.79 | ps | 2 x 1.47 um: fanout-4 falling-output delay |
| `fo4_rise_r2_3` | 95.83 | ps | 2 x 1.47 um: fanout-4 rising-output delay |
| `fo4_avg_r2_3` | 73.81 | ps | 2 x 1.47 um: fanout-4 mean delay |
| `cin_r2_3` | 6.765 | fF | 2 x 1.47 um: input capacitance |
| `pn_r2_4` | 1.948 | - | refinement: P/N of 2 x 1.68 um |
| `fo4_fall_r2_4` | 52.9 | ps | 2 x 1.68 um: fanout-4 falling-output delay |
| `fo4_rise_r2_4` | 92.06 | ps | 2 x 1.68 um: fanout-4 rising-output delay |
| `fo4_avg_r2_4` | 72.48 | ps | 2 x 1.68 um: fanout-4 mean delay |
| `cin_r2_4` | 7.229 | fF | 2 x 1.68 um: input capacitance |
| `pn_r2_5` | 2.191 | - | refinement: P/N of 2 x 1.89 um |
| `fo4_fall_r2_5` | 54.51 | ps | 2 x 1.89 um: fanout-4 falling-output delay |
| `fo4_rise_r2_5` | 90.68 | ps | 2 x 1.89 um: fanout-4 rising-output delay |
| `fo4_avg_r2_5` | 72.59 | ps | 2 x 1.89 um: fanout-4 mean delay |
| `cin_r2_5` | 7.693 | fF | 2 x 1.89 um: input capacitance |
| `pn_r2_6` | 2.435 | - | refinement: P/N of 2 x 2.10 um |
| `fo4_fall_r2_6` | 55.95 | ps | 2 x 2.10 um: fanout-4 falling-output delay |
| `fo4_rise_r2_6` | 88.76 | ps | 2 x 2.10 um: fanout-4 rising-output delay |
| `fo4_avg_r2_6` | 72.36 | ps | 2 x 2.10 um: fanout-4 mean delay |
| `cin_r2_6` | 8.157 | fF | 2 x 2.10 um: input capacitance |
| `pn_r2_7` | 2.678 | - | refinement: P/N of 2 x 2.31 um |
| `fo4_fall_r2_7` | 57.76 | ps | 2 x 2.31 um: fanout-4 falling-output delay |
| `fo4_rise_r2_7` | 88.57 | ps | 2 x 2.31 um: fanout-4 rising-output delay |
| `fo4_avg_r2_7` | 73.16 | ps | 2 x 2.31 um: fanout-4 mean delay |
| `cin_r2_7` | 8.62 | fF | 2 x 2.31 um: input capacitance |
| `pn_r2_8` | 2.922 | - | refinement: P/N of 2 x 2.52 um |
| `fo4_fall_r2_8` | 59.35 | ps | 2 x 2.52 um: fanout-4 falling-output delay |
| `fo4_rise_r2_8` | 87.6 | ps | 2 x 2.52 um: fanout-4 rising-output delay |
| `fo4_avg_r2_8` | 73.47 | ps | 2 x 2.52 um: fanout-4 mean delay |
| `cin_r2_8` | 9.084 | fF | 2 x 2.52 um: input capacitance |
| `pn_least_avg_nf2` | 2.339 | - | 2 fingers: P/N of least mean delay (Magic's ELT W) |
| `wp_least_avg_nf2` | 4.034 | um | 2 fingers: pfet W of least mean delay |
| `finger_least_avg_nf2` | 2.017 | um | 2 fingers: its finger W |
| `fo4_avg_least_nf2` | 72.11 | ps | 2 fingers: mean fanout-4 delay there (on the fitted parabola) |
| `wp_within1pct_lo_nf2` | 3.397 | um | 2 fingers: least pfet W at which the fitted mean delay is within 1% of its least |
| `wp_within1pct_hi_nf2` | 4.671 | um | 2 fingers: greatest such pfet W |
| `pn_r4_1` | 1.948 | - | refinement: P/N of 4 x 0.84 um |
| `fo4_fall_r4_1` | 58.17 | ps | 4 x 0.84 um: fanout-4 falling-output delay |
| `fo4_rise_r4_1` | 101.9 | ps | 4 x 0.84 um: fanout-4 rising-output delay |
| `fo4_avg_r4_1` | 80.05 | ps | 4 x 0.84 um: fanout-4 mean delay |
| `cin_r4_1` | 7.73 | fF | 4 x 0.84 um: input capacitance |
| `pn_r4_2` | 2.191 | - | refinement: P/N of 4 x 0.945 um |
| `fo4_fall_r4_2` | 59.65 | ps | 4 x 0.945 um: fanout-4 falling-output delay |
| `fo4_rise_r4_2` | 100.2 | ps | 4 x 0.945 um: fanout-4 rising-output delay |
| `fo4_avg_r4_2` | 79.94 | ps | 4 x 0.945 um: fanout-4 mean delay |
| `cin_r4_2` | 8.191 | fF | 4 x 0.945 um: input capacitance |
| `pn_r4_3` | 2.435 | - | refinement: P/N of 4 x 1.05 um |
| `fo4_fall_r4_3` | 60.47 | ps | 4 x 1.05 um: fanout-4 falling-output delay |
| `fo4_rise_r4_3` | 96.05 | ps | 4 x 1.05 um: fanout-4 rising-output delay |
| `fo4_avg_r4_3` | 78.26 | ps | 4 x 1.05 um: fanout-4 mean delay |
| `cin_r4_3` | 8.654 | fF | 4 x 1.05 um: input capacitance |
| `pn_r4_4` | 2.678 | - | refinement: P/N of 4 x 1.155 um |
| `fo4_fall_r4_4` | 62.14 | ps | 4 x 1.155 um: fanout-4 falling-output delay |
| `fo4_rise_r4_4` | 95.04 | ps | 4 x 1.155 um: fanout-4 rising-output delay |
| `fo4_avg_r4_4` | 78.59 | ps | 4 x 1.155 um: fanout-4 mean delay |
| `cin_r4_4` | 9.12 | fF | 4 x 1.155 um: input capacitance |
| `pn_r4_5` | 2.922 | - | refinement: P/N of 4 x 1.26 um |
| `fo4_fall_r4_5` | 63.9 | ps | 4 x 1.26 um: fanout-4 falling-output delay |
| `fo4_rise_r4_5` | 94.53 | ps | 4 x 1.26 um: fanout-4 rising-output delay |
| `fo4_avg_r4_5` | 79.22 | ps | 4 x 1.26 um: fanout-4 mean delay |
| `cin_r4_5` | 9.585 | fF | 4 x 1.26 um: input capacitance |
| `pn_r4_6` | 3.165 | - | refinement: P/N of 4 x 1.365 um |
| `fo4_fall_r4_6` | 65.21 | ps | 4 x 1.365 um: fanout-4 falling-output delay |
| `fo4_rise_r4_6` | 92.38 | ps | 4 x 1.365 um: fanout-4 rising-output delay |
| `fo4_avg_r4_6` | 78.79 | ps | 4 x 1.365 um: fanout-4 mean delay |
| `cin_r4_6` | 10.05 | fF | 4 x 1.365 um: input capacitance |
| `pn_least_avg_nf4` | 2.763 | - | 4 fingers: P/N of least mean delay (Magic's ELT W) |
| `wp_least_avg_nf4` | 4.766 | um | 4 fingers: pfet W of least mean delay |
| `finger_least_avg_nf4` | 1.191 | um | 4 fingers: its finger W |
| `fo4_avg_least_nf4` | 78.64 | ps | 4 fingers: mean fanout-4 delay there (on the fitted parabola) |
| `wp_within1pct_lo_nf4` | 3.76 | um | 4 fingers: least pfet W at which the fitted mean delay is within 1% of its least |
| `wp_within1pct_hi_nf4` | 5.772 | um | 4 fingers: greatest such pfet W |
| `pn_least_avg` | 2.339 | - | P/N for least mean delay (2 fingers, as gad_inv_x1; N = Magic's ELT W) |
| `pn_least_avg_proc` | 2.634 | - | the same over the procedure's ELT W |
| `wp_least_avg` | 4.034 | um | its pfet W |
| `fit_pfet_w` | 3.19 | um | the best that fits gad_inv_x1's height (fingers of at most 1.595 um): pfet W |
| `fit_pfet_nf` | 2 | - | its finger count |
| `fit_fo4_avg` | 73.38 | ps | its mean fanout-4 delay (on the fitted parabola) |
| `pn_equal` | 8.806 | - | P/N of equal rise and fall delay, on the sweep of 1.26 um fingers (Magic's ELT W) |
| `pn_equal_proc` | 9.916 | - | the same over the procedure's ELT W |
| `wp_equal` | 15.19 | um | pfet W of equal rise and fall |
| `pn_cell` | 1.849 | - | gad_inv_x1 as drawn (2 x 1.595 um over Magic's ELT W) |

## Logical effort of ELT stacks

NAND-type gates: a 2- or 3-high ELT stack pulls down, and one pfet of 3 x 1.26 um per input (the
reference inverter's) pulls up, in parallel.  Separate rings: each ELT is gad_inv_x1's, on an island of
its own; the outer source of one is linked on li1 to the inner drain of the next; the first one's inner
drain is the output, the last one's outer diffusion is VGND.  Nested rings: concentric rings on one
island, the innermost around the output drain (opening 0.30 um), 0.30 um of uncontacted
diffusion between rings, VGND outside; only the outermost ring has an exit arm.  Input 1 is the ring
next to the output (g1), input k the one next to VGND.  One input switches, the others sit at VDD.  With
h = n C_in(ref) / C_in(input) for n reference-inverter loads, g = slope of the delay against n x C_in(input) / (C_in(ref) tau),
and p = intercept / tau.  g_fall and g_rise use the falling or rising output's delay alone; the
reference inverter's own are in the section above (for equal rings the plain RC model gives a k-high
stack's g_fall = k x the inverter's, g_rise = the inverter's).

| figure | value | unit | what |
|---|---|---|---|
| `g_sep2_g1` | 1.225 | - | 2-high, separate rings, input 1: logical effort (mean of rise and fall) |
| `g_fall_sep2_g1` | 1.114 | - | 2-high, separate rings, input 1: g, falling output |
| `g_rise_sep2_g1` | 1.337 | - | 2-high, separate rings, input 1: g, rising output |
| `gn_fall_sep2_g1` | 1.715 | - | 2-high, separate rings, input 1: g, falling output, over the reference inverter's (plain RC model for equal rings: 2) |
| `p_sep2_g1` | 2.732 | - | 2-high, separate rings, input 1: parasitic delay |
| `cin_sep2_g1` | 7.93 | fF | 2-high, separate rings, input 1: input capacitance |
| `g_sep2_g2` | 1.19 | - | 2-high, separate rings, input 2: logical effort (mean of rise and fall) |
| `g_fall_sep2_g2` | 1.078 | - | 2-high, separate rings, input 2: g, falling output |
| `g_rise_sep2_g2` | 1.303 | - | 2-high, separate rings, input 2: g, rising output |
| `gn_fall_sep2_g2` | 1.659 | - | 2-high, separate rings, input 2: g, falling output, over the reference inverter's (plain RC model for equal rings: 2) |
| `p_sep2_g2` | 3.139 | - | 2-high, separate rings, input 2: parasitic delay |
| `cin_sep2_g2` | 7.762 | fF | 2-high, separate rings, input 2: input capacitance |
| `g_sep3_g1` | 1.473 | - | 3-high, separate rings, input 1: logical effort (mean of rise and fall) |
| `g_fall_sep3_g1` | 1.619 | - | 3-high, separate rings, input 1: g, falling output |
| `g_rise_sep3_g1` | 1.328 | - | 3-high, separate rings, input 1: g, rising output |
| `gn_fall_sep3_g1` | 2.492 | - | 3-high, separate rings, input 1: g, falling output, over the reference inverter's (plain RC model for equal rings: 3) |
| `p_sep3_g1` | 3.611 | - | 3-high, separate rings, input 1: parasitic delay |
| `cin_sep3_g1` | 7.93 | fF | 3-high, separate rings, input 1: input capacitance |
| `g_sep3_g2` | 1.438 | - | 3-high, separate rings, input 2: logical effort (mean of rise and fall) |
| `g_fall_sep3_g2` | 1.579 | - | 3-high, separate rings, input 2: g, falling output |
| `g_rise_sep3_g2` | 1.297 | - | 3-high, separate rings, input 2: g, rising output |
| `gn_fall_sep3_g2` | 2.43 | - | 3-high, separate rings, input 2: g, falling output, over the reference inverter's (plain RC model for equal rings: 3) |
| `p_sep3_g2` | 4.303 | - | 3-high, separate rings, input 2: parasitic delay |
| `cin_sep3_g2` | 7.753 | fF | 3-high, separate rings, input 2: input capacitance |
| `g_sep3_g3` | 1.449 | - | 3-high, separate rings, input 3: logical effort (mean of rise and fall) |
| `g_fall_sep3_g3` | 1.574 | - | 3-high, separate rings, input 3: g, falling output |
| `g_rise_sep3_g3` | 1.323 | - | 3-high, separate rings, input 3: g, rising output |
| `gn_fall_sep3_g3` | 2.424 | - | 3-high, separate rings, input 3: g, falling output, over the reference inverter's (plain RC model for equal rings: 3) |
| `p_sep3_g3` | 4.644 | - | 3-high, separate rings, input 3: parasitic delay |
| `cin_sep3_g3` | 7.744 | fF | 3-high, separate rings, input 3: input capacitance |
| `g_nest2_g1` | 1.005 | - | 2-high, nested rings, input 1: logical effort (mean of rise and fall) |
| `g_fall_nest2_g1` | 0.681 | - | 2-high, nested rings, input 1: g, falling output |
| `g_rise_nest2_g1` | 1.328 | - | 2-high, nested rings, input 1: g, rising output |
| `gn_fall_nest2_g1` | 1.048 | - | 2-high, nested rings, input 1: g, falling output, over the reference inverter's (plain RC model for equal rings: 2) |
| `p_nest2_g1` | 2.316 | - | 2-high, nested rings, input 1: parasitic delay |
| `cin_nest2_g1` | 7.874 | fF | 2-high, nested rings, input 1: input capacitance |
| `g_nest2_g2` | 1.673 | - | 2-high, nested rings, input 2: logical effort (mean of rise and fall) |
| `g_fall_nest2_g2` | 1.105 | - | 2-high, nested rings, input 2: g, falling output |
| `g_rise_nest2_g2` | 2.24 | - | 2-high, nested rings, input 2: g, rising output |
| `gn_fall_nest2_g2` | 1.701 | - | 2-high, nested rings, input 2: g, falling output, over the reference inverter's (plain RC model for equal rings: 2) |
| `p_nest2_g2` | 3.108 | - | 2-high, nested rings, input 2: parasitic delay |
| `cin_nest2_g2` | 13.02 | fF | 2-high, nested rings, input 2: input capacitance |
| `g_nest3_g1` | 1.017 | - | 3-high, nested rings, input 1: logical effort (mean of rise and fall) |
| `g_fall_nest3_g1` | 0.7143 | - | 3-high, nested rings, input 1: g, falling output |
| `g_rise_nest3_g1` | 1.32 | - | 3-high, nested rings, input 1: g, rising output |
| `gn_fall_nest3_g1` | 1.1 | - | 3-high, nested rings, input 1: g, falling output, over the reference inverter's (plain RC model for equal rings: 3) |
| `p_nest3_g1` | 2.761 | - | 3-high, nested rings, input 1: parasitic delay |
| `cin_nest3_g1` | 7.86 | fF | 3-high, nested rings, input 1: input capacitance |
| `g_nest3_g2` | 1.689 | - | 3-high, nested rings, input 2: logical effort (mean of rise and fall) |
| `g_fall_nest3_g2` | 1.173 | - | 3-high, nested rings, input 2: g, falling output |
| `g_rise_nest3_g2` | 2.205 | - | 3-high, nested rings, input 2: g, rising output |
| `gn_fall_nest3_g2` | 1.806 | - | 3-high, nested rings, input 2: g, falling output, over the reference inverter's (plain RC model for equal rings: 3) |
| `p_nest3_g2` | 3.497 | - | 3-high, nested rings, input 2: parasitic delay |
| `cin_nest3_g2` | 12.88 | fF | 3-high, nested rings, input 2: input capacitance |
| `g_nest3_g3` | 2.476 | - | 3-high, nested rings, input 3: logical effort (mean of rise and fall) |
| `g_fall_nest3_g3` | 1.66 | - | 3-high, nested rings, input 3: g, falling output |
| `g_rise_nest3_g3` | 3.291 | - | 3-high, nested rings, input 3: g, rising output |
| `gn_fall_nest3_g3` | 2.556 | - | 3-high, nested rings, input 3: g, falling output, over the reference inverter's (plain RC model for equal rings: 3) |
| `p_nest3_g3` | 4.969 | - | 3-high, nested rings, input 3: parasitic delay |
| `cin_nest3_g3` | 18.05 | fF | 3-high, nested rings, input 3: input capacitance |

## Output stages

An inverter chain from a unit inverter (the ELT and a pfet at the P/N for least mean delay, as
two fingers; input capacitance interpolated on that refinement) to each load of Gaddra specification §7.4, with the measured
tau and p_inv: path effort H = C_load / C_in(unit) (inverters, G = 1), stage count N of least
N H^(1/N) + N p_inv (1 to 12 stages), stage effort f = H^(1/N), delay (N f + N p_inv) tau.  The adder
and compressor outputs (SUM and COUT of gad_ha_x1 and gad_fa_x1; SUM, CARRY and COUT of gad_cmp42_x1)
all face this load range; none of these cells is drawn yet, so the chain starts at the unit inverter
that the cell's internal gate drives, and that gate's own logical effort is not in H.  A mirror adder's
carry and sum gates give the complement, so an odd stage count restores the polarity: the `_odd` rows
give the best odd N.  The `buf_` rows size that odd chain for the greatest load (stage 1 is the unit
inverter; ELT W as Magic's W, drawn as one or more rings; pfet W at the P/N for least mean delay).  The
`chk_` rows check the model: a chain of 1, then `chk_size2`, then `chk_size3` whole reference inverters
in parallel into the greatest load, simulated, against d = tau sum (h_i + p_inv), where tau and p_inv
are the reference inverter's, fitted at fanouts 1 2 4.

| figure | value | unit | what |
|---|---|---|---|
| `cin_unit` | 7.974 | fF | input capacitance of the unit inverter at the P/N for least mean delay |
| `rho_best` | 4.245 | - | stage effort of least delay for an inverter chain with this p_inv: rho (ln rho - 1) = p_inv |
| `out_0p5000ff_h` | 0.06271 | - | load 0.0005 pF: path effort H |
| `out_0p5000ff_n` | 1 | - | load 0.0005 pF: stages N of least delay |
| `out_0p5000ff_f` | 0.06271 | - | load 0.0005 pF: stage effort at that N |
| `out_0p5000ff_delay` | 26.01 | ps | load 0.0005 pF: chain delay at that N (estimate) |
| `out_0p5000ff_n_odd` | 1 | - | load 0.0005 pF: best odd N |
| `out_0p5000ff_f_odd` | 0.06271 | - | load 0.0005 pF: stage effort at the best odd N |
| `out_0p5000ff_delay_odd` | 26.01 | ps | load 0.0005 pF: chain delay at the best odd N (estimate) |
| `out_3p3953ff_h` | 0.4258 | - | load 0.003395301 pF: path effort H |
| `out_3p3953ff_n` | 1 | - | load 0.003395301 pF: stages N of least delay |
| `out_3p3953ff_f` | 0.4258 | - | load 0.003395301 pF: stage effort at that N |
| `out_3p3953ff_delay` | 30.84 | ps | load 0.003395301 pF: chain delay at that N (estimate) |
| `out_3p3953ff_n_odd` | 1 | - | load 0.003395301 pF: best odd N |
| `out_3p3953ff_f_odd` | 0.4258 | - | load 0.003395301 pF: stage effort at the best odd N |
| `out_3p3953ff_delay_odd` | 30.84 | ps | load 0.003395301 pF: chain delay at the best odd N (estimate) |
| `out_8p8477ff_h` | 1.11 | - | load 0.008847744 pF: path effort H |
| `out_8p8477ff_n` | 1 | - | load 0.008847744 pF: stages N of least delay |
| `out_8p8477ff_f` | 1.11 | - | load 0.008847744 pF: stage effort at that N |
| `out_8p8477ff_delay` | 39.94 | ps | load 0.008847744 pF: chain delay at that N (estimate) |
| `out_8p8477ff_n_odd` | 1 | - | load 0.008847744 pF: best odd N |
| `out_8p8477ff_f_odd` | 1.11 | - | load 0.008847744 pF: stage effort at the best odd N |
| `out_8p8477ff_delay_odd` | 39.94 | ps | load 0.008847744 pF: chain delay at the best odd N (estimate) |
| `out_23p0561ff_h` | 2.892 | - | load 0.02305614 pF: path effort H |
| `out_23p0561ff_n` | 1 | - | load 0.02305614 pF: stages N of least delay |
| `out_23p0561ff_f` | 2.892 | - | load 0.02305614 pF: stage effort at that N |
| `out_23p0561ff_delay` | 63.66 | ps | load 0.02305614 pF: chain delay at that N (estimate) |
| `out_23p0561ff_n_odd` | 1 | - | load 0.02305614 pF: best odd N |
| `out_23p0561ff_f_odd` | 2.892 | - | load 0.02305614 pF: stage effort at the best odd N |
| `out_23p0561ff_delay_odd` | 63.66 | ps | load 0.02305614 pF: chain delay at the best odd N (estimate) |
| `out_156p5651ff_h` | 19.64 | - | load 0.1565651 pF: path effort H |
| `out_156p5651ff_n` | 2 | - | load 0.1565651 pF: stages N of least delay |
| `out_156p5651ff_f` | 4.431 | - | load 0.1565651 pF: stage effort at that N |
| `out_156p5651ff_delay` | 168.3 | ps | load 0.1565651 pF: chain delay at that N (estimate) |
| `out_156p5651ff_n_odd` | 3 | - | load 0.1565651 pF: best odd N |
| `out_156p5651ff_f_odd` | 2.698 | - | load 0.1565651 pF: stage effort at the best odd N |
| `out_156p5651ff_delay_odd` | 183.2 | ps | load 0.1565651 pF: chain delay at the best odd N (estimate) |
| `buf_s1` | 1 | - | odd chain into 0.1565651 pF: stage 1 size, times the unit inverter |
| `buf_wn1` | 1.725 | um | stage 1: ELT W (Magic's) |
| `buf_wp1` | 4.034 | um | stage 1: pfet W |
| `buf_s2` | 2.698 | - | odd chain into 0.1565651 pF: stage 2 size, times the unit inverter |
| `buf_wn2` | 4.654 | um | stage 2: ELT W (Magic's) |
| `buf_wp2` | 10.88 | um | stage 2: pfet W |
| `buf_s3` | 7.278 | - | odd chain into 0.1565651 pF: stage 3 size, times the unit inverter |
| `buf_wn3` | 12.55 | um | stage 3: ELT W (Magic's) |
| `buf_wp3` | 29.36 | um | stage 3: pfet W |
| `chk_size2` | 3 | - | check chain: stage 2, reference inverters in parallel |
| `chk_size3` | 8 | - | check chain: stage 3, reference inverters in parallel |
| `chk_delay_sim` | 220.6 | ps | check chain: simulated mean delay into 0.1565651 pF |
| `chk_delay_le` | 183.6 | ps | check chain: the logical-effort estimate |
| `chk_le_over_sim` | 0.8324 | - | estimate over simulation |

## Recommendation for gad_inv_x1

At its current ELT (Magic's W 1.725 um), the least mean fanout-4 delay on this bench
comes at a pfet of 4.034 um in all, as 2 fingers of 2.017 um (P/N 2.339; 2.634
over the procedure's ELT W), against the 2 x 1.595 um drawn now (P/N 1.849):
72.11 ps (fitted) against 76.26 ps at the sweep's 2 x 1.26 um (simulated).  The fitted mean delay stays within 1% of its least
from 3.397 to 4.671 um (2 fingers).
Those fingers are longer than the 1.595 um that the cell's height allows.  Within that height, the least
mean delay of the refinements is 73.38 ps, at 3.19 um in 2 fingers.
At the total widths that both refinements swept (3.36, 3.78, 4.20, 4.62, 5.04 um), 4 fingers gave 80.05, 79.94, 78.26, 78.59, 79.22 ps against 2 fingers' 72.48, 72.59, 72.36, 73.16, 73.47 ps.
Equal rise and fall would need a pfet of 15.19 um.

| figure | value | unit | what |
|---|---|---|---|
| `rec_pfet_w_inv_x1` | 4.034 | um | recommended pfet total W for gad_inv_x1 at its current ELT: least mean delay, 2 fingers |
| `rec_pfet_w_fit_inv_x1` | 3.19 | um | the pfet total W of least mean delay within the cell's height (fingers of at most 1.595 um) |
