# The Gaddra cells beside the kit's sky130_fd_sc_hd cells

Run: `make kit-compare-update` on the tree of commit 7fc2311
(ngspice 45, one thread per run; written by `char/kit/kit.tcl`).

Total-dose behaviour was not simulated; no radiation or silicon results are claimed.

Gaddra specification §7.1.  Every figure comes from one bench, the project's characterizer
`char/characterize.tcl`, with the same input-edge shape (a gad_inv_x1 edge rescaled to each
20%-80% index), table indices (§7.4), loads, thresholds (§7.2) and corners (tt: section tt,
25 C, 1.8 V; ss: section ss, 100 C, 1.6 V), the kit's combined models, each cell on its own
Magic extraction with R and C by `signoff/extract.tcl` in pex mode.  The Gaddra cells are read
from `build/<cell>`; the kit's cells by Magic where the kit keeps them
(`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag`), extraction output in `build/kit/` only;
no kit file is in the repository.  The kit cells' VPWR is on the bench's VVDD source, VPB on
its VDD source, VGND and VNB on ground: internal energy and leakage count both supply sources
for both libraries.  Gaddra cells run with VVDD at VDD (no header).

Figures: delay 50%-50% (ps); output transition 20%-80% (ps); internal energy per output edge
(fJ: supply energy less 0.5·C·V² of the load, so a falling edge can be negative); each at the
§7.6 point (input transition 0.0531329 ns, load 0.003395301 pF) and the greatest
over the 5×5 table, with where it lies; per timing group (input->output, pos/neg =
positive_unate/negative_unate) and output edge, with the side inputs' state that sensitizes
it.  Leakage (pW) per input state and the mean of the states; input capacitance per pin (fF,
§7.6 point).  ratio = Gaddra / kit.  A cell not yet characterized says what it waits for.

## gad_inv_x1 beside sky130_fd_sc_hd__inv_1

The kit's column waits for a leakage operating point that converges on the kit's extraction in char/characterize.tcl, branch h-char; its area is given.

### area

| figure | gad_inv_x1 | sky130_fd_sc_hd__inv_1 | ratio | note |
|---|---|---|---|---|
| area (um2) | 10.95 | 3.754 | 2.917 | abutment box (FIXED_BBOX) of each .mag |

### tt

| figure | gad_inv_x1 | sky130_fd_sc_hd__inv_1 | ratio | note |
|---|---|---|---|---|
| A->Y neg rise delay at the 7.6 point (ps) | 51.1 | waits | - |  |
| A->Y neg rise delay, greatest over the table (ps) | 1148 | waits | - | at 1.5 ns, 0.1565651 pF |
| A->Y neg rise transition at the 7.6 point (ps) | 31.78 | waits | - |  |
| A->Y neg rise transition, greatest over the table (ps) | 835.4 | waits | - | at 1.5 ns, 0.1565651 pF |
| A->Y neg rise internal energy at the 7.6 point (fJ) | 23.85 | waits | - |  |
| A->Y neg rise internal energy, greatest over the table (fJ) | 274.3 | waits | - | at 0.01 ns, 0.1565651 pF |
| A->Y neg fall delay at the 7.6 point (ps) | 28.87 | waits | - |  |
| A->Y neg fall delay, greatest over the table (ps) | 603.1 | waits | - | at 1.5 ns, 0.1565651 pF |
| A->Y neg fall transition at the 7.6 point (ps) | 18.91 | waits | - |  |
| A->Y neg fall transition, greatest over the table (ps) | 545.8 | waits | - | at 1.5 ns, 0.1565651 pF |
| A->Y neg fall internal energy at the 7.6 point (fJ) | -10.95 | waits | - |  |
| A->Y neg fall internal energy, greatest over the table (fJ) | -0.4368 | waits | - | at 1.5 ns, 0.0005 pF |
| leakage !A (pW) | 1.221 | waits | - |  |
| leakage A (pW) | 4.852 | waits | - |  |
| leakage, mean of the states (pW) | 3.036 | waits | - |  |
| pin A capacitance (fF) | 7.587 | waits | - |  |

### ss

| figure | gad_inv_x1 | sky130_fd_sc_hd__inv_1 | ratio | note |
|---|---|---|---|---|
| A->Y neg rise delay at the 7.6 point (ps) | 63.93 | waits | - |  |
| A->Y neg rise delay, greatest over the table (ps) | 1410 | waits | - | at 1.5 ns, 0.1565651 pF |
| A->Y neg rise transition at the 7.6 point (ps) | 38.92 | waits | - |  |
| A->Y neg rise transition, greatest over the table (ps) | 1014 | waits | - | at 1.5 ns, 0.1565651 pF |
| A->Y neg rise internal energy at the 7.6 point (fJ) | 19.07 | waits | - |  |
| A->Y neg rise internal energy, greatest over the table (fJ) | 216.7 | waits | - | at 0.01 ns, 0.1565651 pF |
| A->Y neg fall delay at the 7.6 point (ps) | 40.44 | waits | - |  |
| A->Y neg fall delay, greatest over the table (ps) | 859.3 | waits | - | at 1.5 ns, 0.1565651 pF |
| A->Y neg fall transition at the 7.6 point (ps) | 23.24 | waits | - |  |
| A->Y neg fall transition, greatest over the table (ps) | 662.8 | waits | - | at 1.5 ns, 0.1565651 pF |
| A->Y neg fall internal energy at the 7.6 point (fJ) | -8.14 | waits | - |  |
| A->Y neg fall internal energy, greatest over the table (fJ) | -3.294 | waits | - | at 1.5 ns, 0.0005 pF |
| leakage !A (pW) | 15.75 | waits | - |  |
| leakage A (pW) | 3.64 | waits | - |  |
| leakage, mean of the states (pW) | 9.693 | waits | - |  |
| pin A capacitance (fF) | 7.444 | waits | - |  |

## gad_ha_x1 beside sky130_fd_sc_hd__ha_1

The Gaddra column waits for gad_ha_x1, drawn on branch h-layout.

The kit's column waits for non-unate arcs (SUM) in char/characterize.tcl, branch h-char; its area is given.

### area

| figure | gad_ha_x1 | sky130_fd_sc_hd__ha_1 | ratio | note |
|---|---|---|---|---|
| area (um2) | waits | 12.51 | - | abutment box (FIXED_BBOX) of each .mag |

No figure at tt or ss yet: both columns wait.

## gad_fa_x1 beside sky130_fd_sc_hd__fa_1

The Gaddra column waits for gad_fa_x1, not drawn yet.

The kit's column waits for non-unate arcs (SUM) in char/characterize.tcl, branch h-char; its area is given.

### area

| figure | gad_fa_x1 | sky130_fd_sc_hd__fa_1 | ratio | note |
|---|---|---|---|---|
| area (um2) | waits | 20.02 | - | abutment box (FIXED_BBOX) of each .mag |

No figure at tt or ss yet: both columns wait.

## The kit's cells against issue 7's reference figures

Issue 7 quotes figures measured on another bench: the kit's cells extracted by Magic with C
only, a linear input ramp of 0.1224745 ns, a 5 fF load, at tt.  This bench differs: R and
C extraction (facts measured on this machine: R adds about 17% to inv_1's FO4 delay), a
gate-shaped input edge of the same 20%-80% time, and 5 fF lies between two load indices, so the
figure below is linear in load between 0.003395301 and 0.008847744 pF at input transition
0.1224745 ns: the greatest over every timing group and edge.  The areas are the same figure.

| figure | issue 7 | this bench | ratio | note |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 area (um2) | 3.754 | 3.754 | 1.000 | |
| sky130_fd_sc_hd__inv_1 worst delay (ps) | 110 | waits | - | waits for a leakage operating point that converges on the kit's extraction in char/characterize.tcl, branch h-char |
| sky130_fd_sc_hd__ha_1 area (um2) | 12.51 | 12.51 | 1.000 | |
| sky130_fd_sc_hd__ha_1 worst delay (ps) | 337 | waits | - | waits for non-unate arcs (SUM) in char/characterize.tcl, branch h-char |
| sky130_fd_sc_hd__fa_1 area (um2) | 20.02 | 20.02 | 1.000 | |
| sky130_fd_sc_hd__fa_1 worst delay (ps) | 625 | waits | - | waits for non-unate arcs (SUM) in char/characterize.tcl, branch h-char |

`make kit-compare` reruns every figure and fails unless each is within 1% of this file
(`make kit-compare-update` rewrites it).  Total-dose behaviour was not simulated; no radiation or silicon results are claimed.
