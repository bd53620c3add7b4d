# FO4 bench: gad_inv_x1 beside the kit's sky130_fd_sc_hd__inv_1

Run: `make fo4-update` on the tree of commit 2bb9bd4
(ngspice 45, one thread; written by `char/fo4/fo4.tcl`).

Both inverters on the same bench, `char/fo4/fo4.sp`, with the same models: the kit's
`libs.tech/combined/sky130.lib.spice`, section tt, 25 C, 1.8 V.
Each netlist is a Magic extraction with R and C by `signoff/extract.tcl` in pex mode
(the same commands for both):

- gad_inv_x1: read by Magic from `build/gad_inv_x1` (the project's layout, `make CELL=gad_inv_x1 pex`);
  its VVDD is tied to VDD (no header yet).
- sky130_fd_sc_hd__inv_1: read by Magic from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag`, the kit's own
  layout where it lies; extraction output in `build/kit/sky130_fd_sc_hd__inv_1/`; no kit file is in the repository.

The bench: a chain of four inverters driven by an ideal ramp (0 to 100% in 50 ps); the third is the stage
under test.  Every chain inverter and every side load drives exactly four copies of the
same cell: the stage under test drives the fourth chain inverter and three side loads,
each of which drives four more (outputs open); its input edge comes from two FO4 stages.
53 copies in all.

| inverter | fall_ps | rise_ps | mean_ps | charge_fC | charge_ratio | cin_fF |
|---|---|---|---|---|---|---|
| gad_inv_x1 | 83.40 | 130.03 | 106.72 | 1077.1 | 2.483 | 7.585 |
| sky130_fd_sc_hd__inv_1 | 91.79 | 137.88 | 114.83 | 433.8 | 1.000 | 2.609 |

Columns: fall and rise, the stage under test's delay from 50% of its input to 50% of its
output (input edges shaped by the two stages before it); mean_ps, the mean of the two;
charge_fC, the charge drawn from the one supply source over one full input cycle by all
53 copies (leakage over those 2 ns included); charge_ratio, that charge over the kit
inverter's; cin_fF, the charge into the fourth chain inverter's input over its rising and
over its falling edge (Miller charge included, FO4 load on its output), over V, mean of the
two (they agree within 1%).

`make fo4` reruns the bench and fails unless each figure is within 1% of this table;
`make fo4-update` rewrites this file.

Total-dose behaviour was not simulated; no radiation or silicon results are claimed.
