# The Gaddra cells beside the kit's sky130_fd_sc_hd cells

Run: `make kit-compare-update` on the tree of commit 2750b54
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

### area

| figure | gad_inv_x1 | sky130_fd_sc_hd__inv_1 | ratio | note |
|---|---|---|---|---|
| area (um2) | 10.95 | 3.754 | 2.917 | abutment box (FIXED_BBOX) of each .mag |

### tt

| figure | gad_inv_x1 | sky130_fd_sc_hd__inv_1 | ratio | note |
|---|---|---|---|---|
| A->Y neg rise delay at the 7.6 point (ps) | 51.1 | 77.83 | 0.657 |  |
| A->Y neg rise delay, greatest over the table (ps) | 1148 | 2120 | 0.542 | at 1.5 ns, 0.1565651 pF |
| A->Y neg rise transition at the 7.6 point (ps) | 31.78 | 62.47 | 0.509 |  |
| A->Y neg rise transition, greatest over the table (ps) | 835.4 | 1925 | 0.434 | at 1.5 ns, 0.1565651 pF |
| A->Y neg rise internal energy at the 7.6 point (fJ) | 23.85 | 13.17 | 1.811 |  |
| A->Y neg rise internal energy, greatest over the table (fJ) | 274.3 | 262 | 1.047 | at 0.01 ns, 0.1565651 pF |
| A->Y neg fall delay at the 7.6 point (ps) | 28.87 | 44.67 | 0.646 |  |
| A->Y neg fall delay, greatest over the table (ps) | 603.1 | 1184 | 0.509 | at 1.5 ns, 0.1565651 pF |
| A->Y neg fall transition at the 7.6 point (ps) | 18.91 | 32 | 0.591 |  |
| A->Y neg fall transition, greatest over the table (ps) | 545.8 | 1009 | 0.541 | at 1.5 ns, 0.1565651 pF |
| A->Y neg fall internal energy at the 7.6 point (fJ) | -10.95 | -6.162 | 1.777 |  |
| A->Y neg fall internal energy, greatest over the table (fJ) | -0.4368 | -0.1827 | 2.391 | at 1.5 ns, 0.0005 pF |
| leakage !A (pW) | 1.221 | 0.2047 | 5.965 |  |
| leakage A (pW) | 4.852 | 2.708 | 1.792 |  |
| leakage, mean of the states (pW) | 3.037 | 1.456 | 2.086 |  |
| pin A capacitance (fF) | 7.587 | 2.61 | 2.907 |  |

### ss

| figure | gad_inv_x1 | sky130_fd_sc_hd__inv_1 | ratio | note |
|---|---|---|---|---|
| A->Y neg rise delay at the 7.6 point (ps) | 63.93 | 101.1 | 0.632 |  |
| A->Y neg rise delay, greatest over the table (ps) | 1410 | 2697 | 0.523 | at 1.5 ns, 0.1565651 pF |
| A->Y neg rise transition at the 7.6 point (ps) | 38.92 | 82.35 | 0.473 |  |
| A->Y neg rise transition, greatest over the table (ps) | 1014 | 2509 | 0.404 | at 1.5 ns, 0.1565651 pF |
| A->Y neg rise internal energy at the 7.6 point (fJ) | 19.07 | 10.63 | 1.794 |  |
| A->Y neg rise internal energy, greatest over the table (fJ) | 216.7 | 207.1 | 1.046 | at 0.01 ns, 0.1565651 pF |
| A->Y neg fall delay at the 7.6 point (ps) | 40.44 | 62.2 | 0.650 |  |
| A->Y neg fall delay, greatest over the table (ps) | 859.3 | 1629 | 0.528 | at 1.5 ns, 0.1565651 pF |
| A->Y neg fall transition at the 7.6 point (ps) | 23.24 | 43.03 | 0.540 |  |
| A->Y neg fall transition, greatest over the table (ps) | 662.8 | 1340 | 0.495 | at 1.5 ns, 0.1565651 pF |
| A->Y neg fall internal energy at the 7.6 point (fJ) | -8.14 | -4.661 | 1.746 |  |
| A->Y neg fall internal energy, greatest over the table (fJ) | -3.294 | -0.8503 | 3.874 | Gaddra at 1.5 ns, 0.0005 pF, kit at 0.01 ns, 0.0005 pF |
| leakage !A (pW) | 15.75 | 6.552 | 2.404 |  |
| leakage A (pW) | 3.641 | 3.788 | 0.961 |  |
| leakage, mean of the states (pW) | 9.693 | 5.17 | 1.875 |  |
| pin A capacitance (fF) | 7.444 | 2.559 | 2.909 |  |

## gad_ha_x1 beside sky130_fd_sc_hd__ha_1

The Gaddra column waits for gad_ha_x1, drawn on branch h-layout; the kit's figures are given.

### area

| figure | gad_ha_x1 | sky130_fd_sc_hd__ha_1 | ratio | note |
|---|---|---|---|---|
| area (um2) | waits | 12.51 | - | abutment box (FIXED_BBOX) of each .mag |

### tt

| figure | gad_ha_x1 | sky130_fd_sc_hd__ha_1 | ratio | note |
|---|---|---|---|---|
| A->COUT pos rise delay at the 7.6 point (ps) | waits | 155.5 | - | sensitized by B |
| A->COUT pos rise delay, greatest over the table (ps) | waits | 1627 | - | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->COUT pos rise transition at the 7.6 point (ps) | waits | 69.4 | - | sensitized by B |
| A->COUT pos rise transition, greatest over the table (ps) | waits | 1907 | - | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->COUT pos rise internal energy at the 7.6 point (fJ) | waits | 20.87 | - | sensitized by B |
| A->COUT pos rise internal energy, greatest over the table (fJ) | waits | 269.1 | - | sensitized by B; at 0.01 ns, 0.1565651 pF |
| A->COUT pos fall delay at the 7.6 point (ps) | waits | 206.9 | - | sensitized by B |
| A->COUT pos fall delay, greatest over the table (ps) | waits | 1323 | - | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->COUT pos fall transition at the 7.6 point (ps) | waits | 50.21 | - | sensitized by B |
| A->COUT pos fall transition, greatest over the table (ps) | waits | 752.1 | - | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->COUT pos fall internal energy at the 7.6 point (fJ) | waits | 21 | - | sensitized by B |
| A->COUT pos fall internal energy, greatest over the table (fJ) | waits | 26.2 | - | sensitized by B; at 1.5 ns, 0.0005 pF |
| B->COUT pos rise delay at the 7.6 point (ps) | waits | 155.2 | - | sensitized by A |
| B->COUT pos rise delay, greatest over the table (ps) | waits | 1635 | - | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->COUT pos rise transition at the 7.6 point (ps) | waits | 69.33 | - | sensitized by A |
| B->COUT pos rise transition, greatest over the table (ps) | waits | 1908 | - | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->COUT pos rise internal energy at the 7.6 point (fJ) | waits | 21.36 | - | sensitized by A |
| B->COUT pos rise internal energy, greatest over the table (fJ) | waits | 269.8 | - | sensitized by A; at 0.01 ns, 0.1565651 pF |
| B->COUT pos fall delay at the 7.6 point (ps) | waits | 189.8 | - | sensitized by A |
| B->COUT pos fall delay, greatest over the table (ps) | waits | 1278 | - | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->COUT pos fall transition at the 7.6 point (ps) | waits | 47.28 | - | sensitized by A |
| B->COUT pos fall transition, greatest over the table (ps) | waits | 751.5 | - | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->COUT pos fall internal energy at the 7.6 point (fJ) | waits | 20.41 | - | sensitized by A |
| B->COUT pos fall internal energy, greatest over the table (fJ) | waits | 25.23 | - | sensitized by A; at 1.5 ns, 0.0005 pF |
| A->SUM pos rise delay at the 7.6 point (ps) | waits | 147 | - | sensitized by !B |
| A->SUM pos rise delay, greatest over the table (ps) | waits | 1488 | - | sensitized by !B; at 1.5 ns, 0.1565651 pF |
| A->SUM pos rise transition at the 7.6 point (ps) | waits | 62.82 | - | sensitized by !B |
| A->SUM pos rise transition, greatest over the table (ps) | waits | 1752 | - | sensitized by !B; at 1.5 ns, 0.1565651 pF |
| A->SUM pos rise internal energy at the 7.6 point (fJ) | waits | 12.55 | - | sensitized by !B |
| A->SUM pos rise internal energy, greatest over the table (fJ) | waits | 261.4 | - | sensitized by !B; at 0.01 ns, 0.1565651 pF |
| A->SUM pos fall delay at the 7.6 point (ps) | waits | 304.5 | - | sensitized by !B |
| A->SUM pos fall delay, greatest over the table (ps) | waits | 1343 | - | sensitized by !B; at 1.5 ns, 0.1565651 pF |
| A->SUM pos fall transition at the 7.6 point (ps) | waits | 59.73 | - | sensitized by !B |
| A->SUM pos fall transition, greatest over the table (ps) | waits | 738.9 | - | sensitized by !B; at 1.5 ns, 0.1565651 pF |
| A->SUM pos fall internal energy at the 7.6 point (fJ) | waits | 10.26 | - | sensitized by !B |
| A->SUM pos fall internal energy, greatest over the table (fJ) | waits | 15.04 | - | sensitized by !B; at 0.01 ns, 0.0005 pF |
| A->SUM neg rise delay at the 7.6 point (ps) | waits | 304.4 | - | sensitized by B |
| A->SUM neg rise delay, greatest over the table (ps) | waits | 2016 | - | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->SUM neg rise transition at the 7.6 point (ps) | waits | 62.56 | - | sensitized by B |
| A->SUM neg rise transition, greatest over the table (ps) | waits | 1751 | - | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->SUM neg rise internal energy at the 7.6 point (fJ) | waits | 32.09 | - | sensitized by B |
| A->SUM neg rise internal energy, greatest over the table (fJ) | waits | 281.5 | - | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->SUM neg fall delay at the 7.6 point (ps) | waits | 232.2 | - | sensitized by B |
| A->SUM neg fall delay, greatest over the table (ps) | waits | 946.6 | - | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->SUM neg fall transition at the 7.6 point (ps) | waits | 39.32 | - | sensitized by B |
| A->SUM neg fall transition, greatest over the table (ps) | waits | 728.1 | - | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->SUM neg fall internal energy at the 7.6 point (fJ) | waits | 10.01 | - | sensitized by B |
| A->SUM neg fall internal energy, greatest over the table (fJ) | waits | 14.57 | - | sensitized by B; at 0.01 ns, 0.0005 pF |
| B->SUM pos rise delay at the 7.6 point (ps) | waits | 136.6 | - | sensitized by !A |
| B->SUM pos rise delay, greatest over the table (ps) | waits | 1460 | - | sensitized by !A; at 1.5 ns, 0.1565651 pF |
| B->SUM pos rise transition at the 7.6 point (ps) | waits | 61.51 | - | sensitized by !A |
| B->SUM pos rise transition, greatest over the table (ps) | waits | 1752 | - | sensitized by !A; at 1.5 ns, 0.1565651 pF |
| B->SUM pos rise internal energy at the 7.6 point (fJ) | waits | 11.88 | - | sensitized by !A |
| B->SUM pos rise internal energy, greatest over the table (fJ) | waits | 260.6 | - | sensitized by !A; at 0.01 ns, 0.1565651 pF |
| B->SUM pos fall delay at the 7.6 point (ps) | waits | 288.8 | - | sensitized by !A |
| B->SUM pos fall delay, greatest over the table (ps) | waits | 1405 | - | sensitized by !A; at 1.5 ns, 0.1565651 pF |
| B->SUM pos fall transition at the 7.6 point (ps) | waits | 59.64 | - | sensitized by !A |
| B->SUM pos fall transition, greatest over the table (ps) | waits | 739.3 | - | sensitized by !A; at 1.5 ns, 0.1565651 pF |
| B->SUM pos fall internal energy at the 7.6 point (fJ) | waits | 9.97 | - | sensitized by !A |
| B->SUM pos fall internal energy, greatest over the table (fJ) | waits | 15.13 | - | sensitized by !A; at 1.5 ns, 0.0005 pF |
| B->SUM neg rise delay at the 7.6 point (ps) | waits | 296.2 | - | sensitized by A |
| B->SUM neg rise delay, greatest over the table (ps) | waits | 1983 | - | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->SUM neg rise transition at the 7.6 point (ps) | waits | 63.55 | - | sensitized by A |
| B->SUM neg rise transition, greatest over the table (ps) | waits | 1752 | - | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->SUM neg rise internal energy at the 7.6 point (fJ) | waits | 31.31 | - | sensitized by A |
| B->SUM neg rise internal energy, greatest over the table (fJ) | waits | 280.5 | - | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->SUM neg fall delay at the 7.6 point (ps) | waits | 231.5 | - | sensitized by A |
| B->SUM neg fall delay, greatest over the table (ps) | waits | 956.7 | - | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->SUM neg fall transition at the 7.6 point (ps) | waits | 39.33 | - | sensitized by A |
| B->SUM neg fall transition, greatest over the table (ps) | waits | 727.7 | - | sensitized by A; at 0.01 ns, 0.1565651 pF |
| B->SUM neg fall internal energy at the 7.6 point (fJ) | waits | 10.49 | - | sensitized by A |
| B->SUM neg fall internal energy, greatest over the table (fJ) | waits | 15.24 | - | sensitized by A; at 1.5 ns, 0.0005 pF |
| leakage !A&!B (pW) | waits | 5.527 | - |  |
| leakage !A&B (pW) | waits | 11.08 | - |  |
| leakage A&B (pW) | waits | 11.1 | - |  |
| leakage A&!B (pW) | waits | 7.174 | - |  |
| leakage, mean of the states (pW) | waits | 8.72 | - |  |
| pin A capacitance (fF) | waits | 3.729 | - |  |
| pin B capacitance (fF) | waits | 3.651 | - |  |

### ss

| figure | gad_ha_x1 | sky130_fd_sc_hd__ha_1 | ratio | note |
|---|---|---|---|---|
| A->COUT pos rise delay at the 7.6 point (ps) | waits | 249.3 | - | sensitized by B |
| A->COUT pos rise delay, greatest over the table (ps) | waits | 2386 | - | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->COUT pos rise transition at the 7.6 point (ps) | waits | 98.89 | - | sensitized by B |
| A->COUT pos rise transition, greatest over the table (ps) | waits | 2552 | - | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->COUT pos rise internal energy at the 7.6 point (fJ) | waits | 16.87 | - | sensitized by B |
| A->COUT pos rise internal energy, greatest over the table (fJ) | waits | 213.1 | - | sensitized by B; at 0.01 ns, 0.1565651 pF |
| A->COUT pos fall delay at the 7.6 point (ps) | waits | 319.7 | - | sensitized by B |
| A->COUT pos fall delay, greatest over the table (ps) | waits | 1892 | - | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->COUT pos fall transition at the 7.6 point (ps) | waits | 74.79 | - | sensitized by B |
| A->COUT pos fall transition, greatest over the table (ps) | waits | 1128 | - | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->COUT pos fall internal energy at the 7.6 point (fJ) | waits | 16.74 | - | sensitized by B |
| A->COUT pos fall internal energy, greatest over the table (fJ) | waits | 20.42 | - | sensitized by B; at 0.01 ns, 0.0005 pF |
| B->COUT pos rise delay at the 7.6 point (ps) | waits | 243.2 | - | sensitized by A |
| B->COUT pos rise delay, greatest over the table (ps) | waits | 2394 | - | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->COUT pos rise transition at the 7.6 point (ps) | waits | 98.79 | - | sensitized by A |
| B->COUT pos rise transition, greatest over the table (ps) | waits | 2553 | - | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->COUT pos rise internal energy at the 7.6 point (fJ) | waits | 17.21 | - | sensitized by A |
| B->COUT pos rise internal energy, greatest over the table (fJ) | waits | 213.6 | - | sensitized by A; at 0.01 ns, 0.1565651 pF |
| B->COUT pos fall delay at the 7.6 point (ps) | waits | 294 | - | sensitized by A |
| B->COUT pos fall delay, greatest over the table (ps) | waits | 1835 | - | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->COUT pos fall transition at the 7.6 point (ps) | waits | 71.41 | - | sensitized by A |
| B->COUT pos fall transition, greatest over the table (ps) | waits | 1128 | - | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->COUT pos fall internal energy at the 7.6 point (fJ) | waits | 16.25 | - | sensitized by A |
| B->COUT pos fall internal energy, greatest over the table (fJ) | waits | 19.84 | - | sensitized by A; at 0.01 ns, 0.0005 pF |
| A->SUM pos rise delay at the 7.6 point (ps) | waits | 233.5 | - | sensitized by !B |
| A->SUM pos rise delay, greatest over the table (ps) | waits | 2217 | - | sensitized by !B; at 1.5 ns, 0.1565651 pF |
| A->SUM pos rise transition at the 7.6 point (ps) | waits | 89.65 | - | sensitized by !B |
| A->SUM pos rise transition, greatest over the table (ps) | waits | 2373 | - | sensitized by !B; at 1.5 ns, 0.1565651 pF |
| A->SUM pos rise internal energy at the 7.6 point (fJ) | waits | 10.15 | - | sensitized by !B |
| A->SUM pos rise internal energy, greatest over the table (fJ) | waits | 206.7 | - | sensitized by !B; at 0.01 ns, 0.1565651 pF |
| A->SUM pos fall delay at the 7.6 point (ps) | waits | 503.6 | - | sensitized by !B |
| A->SUM pos fall delay, greatest over the table (ps) | waits | 1970 | - | sensitized by !B; at 1.5 ns, 0.1565651 pF |
| A->SUM pos fall transition at the 7.6 point (ps) | waits | 91.56 | - | sensitized by !B |
| A->SUM pos fall transition, greatest over the table (ps) | waits | 1116 | - | sensitized by !B; at 1.5 ns, 0.1565651 pF |
| A->SUM pos fall internal energy at the 7.6 point (fJ) | waits | 8.119 | - | sensitized by !B |
| A->SUM pos fall internal energy, greatest over the table (fJ) | waits | 11.86 | - | sensitized by !B; at 0.01 ns, 0.0005 pF |
| A->SUM neg rise delay at the 7.6 point (ps) | waits | 483.9 | - | sensitized by B |
| A->SUM neg rise delay, greatest over the table (ps) | waits | 2823 | - | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->SUM neg rise transition at the 7.6 point (ps) | waits | 89.69 | - | sensitized by B |
| A->SUM neg rise transition, greatest over the table (ps) | waits | 2371 | - | sensitized by B; at 0.01 ns, 0.1565651 pF |
| A->SUM neg rise internal energy at the 7.6 point (fJ) | waits | 25.46 | - | sensitized by B |
| A->SUM neg rise internal energy, greatest over the table (fJ) | waits | 222.1 | - | sensitized by B; at 0.01 ns, 0.1565651 pF |
| A->SUM neg fall delay at the 7.6 point (ps) | waits | 391.1 | - | sensitized by B |
| A->SUM neg fall delay, greatest over the table (ps) | waits | 1570 | - | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->SUM neg fall transition at the 7.6 point (ps) | waits | 60.18 | - | sensitized by B |
| A->SUM neg fall transition, greatest over the table (ps) | waits | 1101 | - | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->SUM neg fall internal energy at the 7.6 point (fJ) | waits | 8.261 | - | sensitized by B |
| A->SUM neg fall internal energy, greatest over the table (fJ) | waits | 11.83 | - | sensitized by B; at 0.01 ns, 0.0005 pF |
| B->SUM pos rise delay at the 7.6 point (ps) | waits | 218.1 | - | sensitized by !A |
| B->SUM pos rise delay, greatest over the table (ps) | waits | 2181 | - | sensitized by !A; at 1.5 ns, 0.1565651 pF |
| B->SUM pos rise transition at the 7.6 point (ps) | waits | 87.95 | - | sensitized by !A |
| B->SUM pos rise transition, greatest over the table (ps) | waits | 2372 | - | sensitized by !A; at 1.5 ns, 0.1565651 pF |
| B->SUM pos rise internal energy at the 7.6 point (fJ) | waits | 9.613 | - | sensitized by !A |
| B->SUM pos rise internal energy, greatest over the table (fJ) | waits | 206.1 | - | sensitized by !A; at 0.0531329 ns, 0.1565651 pF |
| B->SUM pos fall delay at the 7.6 point (ps) | waits | 476.1 | - | sensitized by !A |
| B->SUM pos fall delay, greatest over the table (ps) | waits | 2034 | - | sensitized by !A; at 1.5 ns, 0.1565651 pF |
| B->SUM pos fall transition at the 7.6 point (ps) | waits | 91.58 | - | sensitized by !A |
| B->SUM pos fall transition, greatest over the table (ps) | waits | 1117 | - | sensitized by !A; at 1.5 ns, 0.1565651 pF |
| B->SUM pos fall internal energy at the 7.6 point (fJ) | waits | 7.958 | - | sensitized by !A |
| B->SUM pos fall internal energy, greatest over the table (fJ) | waits | 11.69 | - | sensitized by !A; at 0.01 ns, 0.0005 pF |
| B->SUM neg rise delay at the 7.6 point (ps) | waits | 469.6 | - | sensitized by A |
| B->SUM neg rise delay, greatest over the table (ps) | waits | 2784 | - | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->SUM neg rise transition at the 7.6 point (ps) | waits | 90.9 | - | sensitized by A |
| B->SUM neg rise transition, greatest over the table (ps) | waits | 2373 | - | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->SUM neg rise internal energy at the 7.6 point (fJ) | waits | 24.86 | - | sensitized by A |
| B->SUM neg rise internal energy, greatest over the table (fJ) | waits | 221.5 | - | sensitized by A; at 0.01 ns, 0.1565651 pF |
| B->SUM neg fall delay at the 7.6 point (ps) | waits | 384.7 | - | sensitized by A |
| B->SUM neg fall delay, greatest over the table (ps) | waits | 1580 | - | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->SUM neg fall transition at the 7.6 point (ps) | waits | 60.15 | - | sensitized by A |
| B->SUM neg fall transition, greatest over the table (ps) | waits | 1100 | - | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->SUM neg fall internal energy at the 7.6 point (fJ) | waits | 8.593 | - | sensitized by A |
| B->SUM neg fall internal energy, greatest over the table (fJ) | waits | 12.17 | - | sensitized by A; at 0.01 ns, 0.0005 pF |
| leakage !A&!B (pW) | waits | 13.6 | - |  |
| leakage !A&B (pW) | waits | 15.96 | - |  |
| leakage A&B (pW) | waits | 15.17 | - |  |
| leakage A&!B (pW) | waits | 15.56 | - |  |
| leakage, mean of the states (pW) | waits | 15.07 | - |  |
| pin A capacitance (fF) | waits | 3.64 | - |  |
| pin B capacitance (fF) | waits | 3.585 | - |  |

## gad_fa_x1 beside sky130_fd_sc_hd__fa_1

The Gaddra column waits for gad_fa_x1, not drawn yet.

The kit's column waits for operating points that pass char/characterize.tcl's 1% Kirchhoff check at tt (its states with A = 1 sum to 1.2% to 1.4% of the largest source current); its area is given.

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
| sky130_fd_sc_hd__inv_1 worst delay (ps) | 110 | 123.8 | 1.125 | A->Y neg rise |
| sky130_fd_sc_hd__ha_1 area (um2) | 12.51 | 12.51 | 1.000 | |
| sky130_fd_sc_hd__ha_1 worst delay (ps) | 337 | 357.9 | 1.062 | A->SUM neg rise |
| sky130_fd_sc_hd__fa_1 area (um2) | 20.02 | 20.02 | 1.000 | |
| sky130_fd_sc_hd__fa_1 worst delay (ps) | 625 | waits | - | waits for operating points that pass char/characterize.tcl's 1% Kirchhoff check at tt (its states with A = 1 sum to 1.2% to 1.4% of the largest source current) |

`make kit-compare` reruns every figure and fails unless each is within 1% of this file
(`make kit-compare-update` rewrites it).  Total-dose behaviour was not simulated; no radiation or silicon results are claimed.
