# What-if (Gaddra specification §5.6): gad_inv_x1 with the ELT procedure's W

A WHAT-IF, NOT A CHARACTERIZATION: the netlist below is never fed to LVS or to the Liberty.

Run: `make fo4-whatif-update` on the tree of commit 445acf1
(ngspice 45, one thread; written by `char/fo4/whatif.tcl`).

The drawn ELT: inner opening 0.30 um, L 0.15 um, exit arm 0.15 um (`tech/figures.tcl`).
Magic's W, which the hand CDL carries and the characterization simulates: 1.725 um.
The ELT procedure's W, `elt::square_w 0.30 0.15 0.15` (`elt/elt.tcl`): 1.5319 um (-11.2%).
The what-if netlist, `build/fo4/whatif/gad_inv_x1.whatif.spice`, is Magic's extraction (R and C)
with that one w changed; junction areas and perimeters and every parasitic stay as extracted.

| figure | Magic's W | procedure's W | change (%) |
|---|---|---|---|
| FO4 fall (ps) | 83.40 | 85.98 | +3.1 |
| FO4 rise (ps) | 130.03 | 129.00 | -0.8 |
| FO4 mean of rise and fall (ps) | 106.72 | 107.49 | +0.7 |
| FO4 supply charge per cycle (fC) | 1077.1 | 1038.6 | -3.6 |
| FO4 input capacitance (fF) | 7.585 | 7.291 | -3.9 |
| tt cell_fall at the §7.6 point (ns) | 0.02887 | 0.03077 | +6.6 |
| tt cell_rise at the §7.6 point (ns) | 0.05110 | 0.05068 | -0.8 |
| tt pin A capacitance (pF) | 0.007587 | 0.007293 | -3.9 |

FO4: the bench of `char/fo4/report.md` (`char/fo4/fo4.sp`), every one of its 53 copies with
the netlist's W, so the load changes with the driver.  tt arc: the sweep of
`char/characterize.tcl` (the same input shape, `build/char/shape_tt.data`) on each netlist,
cell_rise and cell_fall at input transition 0.0531329 ns and load 0.003395301 pF (the §7.6 point,
the Verilog specify delays), a fixed load; the Magic's-W column is `build/char/gad_inv_x1/tt.data`,
from which the tt Liberty is written.  The device models are binned by W and L, so a
change of W also moves the model's bin parameters, not only the channel's width.

Total-dose behaviour was not simulated; no radiation or silicon results are claimed.
