# The Gaddra cells beside the kit's sky130_fd_sc_hd cells

Run: `make kit-compare-update` on the tree of commit 88f05ff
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

### area

| figure | gad_ha_x1 | sky130_fd_sc_hd__ha_1 | ratio | note |
|---|---|---|---|---|
| area (um2) | 39.41 | 12.51 | 3.150 | abutment box (FIXED_BBOX) of each .mag |

### tt

| figure | gad_ha_x1 | sky130_fd_sc_hd__ha_1 | ratio | note |
|---|---|---|---|---|
| A->COUT pos rise delay at the 7.6 point (ps) | 104.3 | 155.6 | 0.670 | sensitized by B |
| A->COUT pos rise delay, greatest over the table (ps) | 592.8 | 1627 | 0.364 | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->COUT pos rise transition at the 7.6 point (ps) | 33.92 | 69.56 | 0.488 | sensitized by B |
| A->COUT pos rise transition, greatest over the table (ps) | 580.5 | 1907 | 0.304 | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->COUT pos rise internal energy at the 7.6 point (fJ) | 47.17 | 20.88 | 2.259 | sensitized by B |
| A->COUT pos rise internal energy, greatest over the table (fJ) | 297.9 | 269.1 | 1.107 | sensitized by B; at 0.01 ns, 0.1565651 pF |
| A->COUT pos fall delay at the 7.6 point (ps) | 164.9 | 206.9 | 0.797 | sensitized by B |
| A->COUT pos fall delay, greatest over the table (ps) | 903.9 | 1323 | 0.683 | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->COUT pos fall transition at the 7.6 point (ps) | 32.32 | 50.59 | 0.639 | sensitized by B |
| A->COUT pos fall transition, greatest over the table (ps) | 289.5 | 752.1 | 0.385 | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->COUT pos fall internal energy at the 7.6 point (fJ) | 58.58 | 21.02 | 2.787 | sensitized by B |
| A->COUT pos fall internal energy, greatest over the table (fJ) | 66 | 26.2 | 2.519 | sensitized by B; at 1.5 ns, 0.0005 pF |
| B->COUT pos rise delay at the 7.6 point (ps) | 111.1 | 155.2 | 0.716 | sensitized by A |
| B->COUT pos rise delay, greatest over the table (ps) | 617.8 | 1635 | 0.378 | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->COUT pos rise transition at the 7.6 point (ps) | 33.82 | 69.51 | 0.487 | sensitized by A |
| B->COUT pos rise transition, greatest over the table (ps) | 580 | 1908 | 0.304 | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->COUT pos rise internal energy at the 7.6 point (fJ) | 49.8 | 21.35 | 2.333 | sensitized by A |
| B->COUT pos rise internal energy, greatest over the table (fJ) | 300.3 | 269.8 | 1.113 | sensitized by A; at 0.01 ns, 0.1565651 pF |
| B->COUT pos fall delay at the 7.6 point (ps) | 199 | 189.8 | 1.048 | sensitized by A |
| B->COUT pos fall delay, greatest over the table (ps) | 982.1 | 1278 | 0.768 | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->COUT pos fall transition at the 7.6 point (ps) | 34.99 | 47.4 | 0.738 | sensitized by A |
| B->COUT pos fall transition, greatest over the table (ps) | 288.4 | 751.5 | 0.384 | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->COUT pos fall internal energy at the 7.6 point (fJ) | 71.91 | 20.41 | 3.523 | sensitized by A |
| B->COUT pos fall internal energy, greatest over the table (fJ) | 79.19 | 25.23 | 3.139 | sensitized by A; at 1.5 ns, 0.0005 pF |
| A->SUM pos rise delay at the 7.6 point (ps) | 108.3 | 147 | 0.737 | sensitized by !B |
| A->SUM pos rise delay, greatest over the table (ps) | 603.7 | 1488 | 0.406 | sensitized by !B; at 1.5 ns, 0.1565651 pF |
| A->SUM pos rise transition at the 7.6 point (ps) | 31.56 | 63.04 | 0.501 | sensitized by !B |
| A->SUM pos rise transition, greatest over the table (ps) | 585.7 | 1752 | 0.334 | sensitized by !B; at 1.5 ns, 0.1565651 pF |
| A->SUM pos rise internal energy at the 7.6 point (fJ) | 30.73 | 12.55 | 2.449 | sensitized by !B |
| A->SUM pos rise internal energy, greatest over the table (fJ) | 280.9 | 261.4 | 1.075 | sensitized by !B; at 0.01 ns, 0.1565651 pF |
| A->SUM pos fall delay at the 7.6 point (ps) | 314.8 | 304.5 | 1.034 | sensitized by !B |
| A->SUM pos fall delay, greatest over the table (ps) | 1064 | 1343 | 0.792 | sensitized by !B; at 1.5 ns, 0.1565651 pF |
| A->SUM pos fall transition at the 7.6 point (ps) | 47.51 | 59.83 | 0.794 | sensitized by !B |
| A->SUM pos fall transition, greatest over the table (ps) | 301.1 | 738.9 | 0.407 | sensitized by !B; at 1.5 ns, 0.1565651 pF |
| A->SUM pos fall internal energy at the 7.6 point (fJ) | 42.27 | 10.27 | 4.116 | sensitized by !B |
| A->SUM pos fall internal energy, greatest over the table (fJ) | 47.99 | 15.05 | 3.189 | sensitized by !B; at 0.01 ns, 0.0005 pF |
| A->SUM neg rise delay at the 7.6 point (ps) | 235.6 | 304.5 | 0.774 | sensitized by B |
| A->SUM neg rise delay, greatest over the table (ps) | 1116 | 2016 | 0.554 | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->SUM neg rise transition at the 7.6 point (ps) | 31.93 | 62.63 | 0.510 | sensitized by B |
| A->SUM neg rise transition, greatest over the table (ps) | 584.6 | 1751 | 0.334 | sensitized by B; Gaddra at 1.5 ns, 0.1565651 pF, kit at 0.2823108 ns, 0.1565651 pF |
| A->SUM neg rise internal energy at the 7.6 point (fJ) | 69.63 | 32.1 | 2.169 | sensitized by B |
| A->SUM neg rise internal energy, greatest over the table (fJ) | 322 | 281.5 | 1.144 | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->SUM neg fall delay at the 7.6 point (ps) | 193 | 232.2 | 0.831 | sensitized by B |
| A->SUM neg fall delay, greatest over the table (ps) | 498.8 | 946.5 | 0.527 | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->SUM neg fall transition at the 7.6 point (ps) | 26.49 | 39.46 | 0.671 | sensitized by B |
| A->SUM neg fall transition, greatest over the table (ps) | 274 | 728.1 | 0.376 | sensitized by B; Gaddra at 0.1224745 ns, 0.1565651 pF, kit at 1.5 ns, 0.1565651 pF |
| A->SUM neg fall internal energy at the 7.6 point (fJ) | 36.23 | 10.01 | 3.619 | sensitized by B |
| A->SUM neg fall internal energy, greatest over the table (fJ) | 42.04 | 14.6 | 2.879 | sensitized by B; Gaddra at 1.5 ns, 0.0005 pF, kit at 0.01 ns, 0.0005 pF |
| B->SUM pos rise delay at the 7.6 point (ps) | 100.1 | 136.7 | 0.732 | sensitized by !A |
| B->SUM pos rise delay, greatest over the table (ps) | 579.3 | 1460 | 0.397 | sensitized by !A; at 1.5 ns, 0.1565651 pF |
| B->SUM pos rise transition at the 7.6 point (ps) | 30.93 | 61.67 | 0.502 | sensitized by !A |
| B->SUM pos rise transition, greatest over the table (ps) | 585.3 | 1752 | 0.334 | sensitized by !A; at 1.5 ns, 0.1565651 pF |
| B->SUM pos rise internal energy at the 7.6 point (fJ) | 23.81 | 11.88 | 2.004 | sensitized by !A |
| B->SUM pos rise internal energy, greatest over the table (fJ) | 273.7 | 260.6 | 1.050 | sensitized by !A; at 0.01 ns, 0.1565651 pF |
| B->SUM pos fall delay at the 7.6 point (ps) | 293.5 | 288.8 | 1.016 | sensitized by !A |
| B->SUM pos fall delay, greatest over the table (ps) | 1104 | 1405 | 0.786 | sensitized by !A; at 1.5 ns, 0.1565651 pF |
| B->SUM pos fall transition at the 7.6 point (ps) | 47.49 | 59.79 | 0.794 | sensitized by !A |
| B->SUM pos fall transition, greatest over the table (ps) | 301.1 | 739.3 | 0.407 | sensitized by !A; at 1.5 ns, 0.1565651 pF |
| B->SUM pos fall internal energy at the 7.6 point (fJ) | 38.03 | 9.972 | 3.814 | sensitized by !A |
| B->SUM pos fall internal energy, greatest over the table (fJ) | 45.24 | 15.13 | 2.990 | sensitized by !A; at 1.5 ns, 0.0005 pF |
| B->SUM neg rise delay at the 7.6 point (ps) | 277.4 | 296.3 | 0.936 | sensitized by A |
| B->SUM neg rise delay, greatest over the table (ps) | 1204 | 1983 | 0.607 | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->SUM neg rise transition at the 7.6 point (ps) | 32.41 | 63.66 | 0.509 | sensitized by A |
| B->SUM neg rise transition, greatest over the table (ps) | 585.1 | 1752 | 0.334 | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->SUM neg rise internal energy at the 7.6 point (fJ) | 83.07 | 31.31 | 2.653 | sensitized by A |
| B->SUM neg rise internal energy, greatest over the table (fJ) | 335.1 | 280.5 | 1.195 | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->SUM neg fall delay at the 7.6 point (ps) | 199.7 | 231.5 | 0.863 | sensitized by A |
| B->SUM neg fall delay, greatest over the table (ps) | 520.4 | 956.7 | 0.544 | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->SUM neg fall transition at the 7.6 point (ps) | 26.49 | 39.47 | 0.671 | sensitized by A |
| B->SUM neg fall transition, greatest over the table (ps) | 274 | 728.1 | 0.376 | sensitized by A; Gaddra at 0.01 ns, 0.1565651 pF, kit at 0.1224745 ns, 0.1565651 pF |
| B->SUM neg fall internal energy at the 7.6 point (fJ) | 38.84 | 10.48 | 3.706 | sensitized by A |
| B->SUM neg fall internal energy, greatest over the table (fJ) | 43.53 | 15.24 | 2.856 | sensitized by A; Gaddra at 0.01 ns, 0.0005 pF, kit at 1.5 ns, 0.0005 pF |
| leakage !A&!B (pW) | 11.68 | 5.527 | 2.113 |  |
| leakage !A&B (pW) | 12.46 | 11.08 | 1.125 |  |
| leakage A&B (pW) | 12.48 | 11.1 | 1.124 |  |
| leakage A&!B (pW) | 9.75 | 7.174 | 1.359 |  |
| leakage, mean of the states (pW) | 11.59 | 8.72 | 1.329 |  |
| pin A capacitance (fF) | 9.032 | 3.734 | 2.419 |  |
| pin B capacitance (fF) | 9.715 | 3.655 | 2.658 |  |

### ss

| figure | gad_ha_x1 | sky130_fd_sc_hd__ha_1 | ratio | note |
|---|---|---|---|---|
| A->COUT pos rise delay at the 7.6 point (ps) | 145 | 249.4 | 0.581 | sensitized by B |
| A->COUT pos rise delay, greatest over the table (ps) | 901 | 2386 | 0.378 | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->COUT pos rise transition at the 7.6 point (ps) | 45.87 | 99.42 | 0.461 | sensitized by B |
| A->COUT pos rise transition, greatest over the table (ps) | 765.1 | 2552 | 0.300 | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->COUT pos rise internal energy at the 7.6 point (fJ) | 37.9 | 16.86 | 2.248 | sensitized by B |
| A->COUT pos rise internal energy, greatest over the table (fJ) | 235.8 | 213.1 | 1.107 | sensitized by B; at 0.01 ns, 0.1565651 pF |
| A->COUT pos fall delay at the 7.6 point (ps) | 225.7 | 319.7 | 0.706 | sensitized by B |
| A->COUT pos fall delay, greatest over the table (ps) | 1163 | 1892 | 0.615 | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->COUT pos fall transition at the 7.6 point (ps) | 43.5 | 75.23 | 0.578 | sensitized by B |
| A->COUT pos fall transition, greatest over the table (ps) | 401.7 | 1128 | 0.356 | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->COUT pos fall internal energy at the 7.6 point (fJ) | 46.5 | 16.74 | 2.778 | sensitized by B |
| A->COUT pos fall internal energy, greatest over the table (fJ) | 50.44 | 20.43 | 2.469 | sensitized by B; at 0.01 ns, 0.0005 pF |
| B->COUT pos rise delay at the 7.6 point (ps) | 156.8 | 243.3 | 0.644 | sensitized by A |
| B->COUT pos rise delay, greatest over the table (ps) | 932.7 | 2394 | 0.390 | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->COUT pos rise transition at the 7.6 point (ps) | 45.83 | 99.47 | 0.461 | sensitized by A |
| B->COUT pos rise transition, greatest over the table (ps) | 764.1 | 2553 | 0.299 | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->COUT pos rise internal energy at the 7.6 point (fJ) | 39.88 | 17.21 | 2.317 | sensitized by A |
| B->COUT pos rise internal energy, greatest over the table (fJ) | 237.6 | 213.6 | 1.112 | sensitized by A; at 0.01 ns, 0.1565651 pF |
| B->COUT pos fall delay at the 7.6 point (ps) | 274.2 | 293.9 | 0.933 | sensitized by A |
| B->COUT pos fall delay, greatest over the table (ps) | 1264 | 1835 | 0.689 | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->COUT pos fall transition at the 7.6 point (ps) | 46.02 | 72.06 | 0.639 | sensitized by A |
| B->COUT pos fall transition, greatest over the table (ps) | 401.2 | 1128 | 0.356 | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->COUT pos fall internal energy at the 7.6 point (fJ) | 57.52 | 16.26 | 3.538 | sensitized by A |
| B->COUT pos fall internal energy, greatest over the table (fJ) | 61.65 | 19.86 | 3.104 | sensitized by A; at 0.01 ns, 0.0005 pF |
| A->SUM pos rise delay at the 7.6 point (ps) | 156.4 | 233.7 | 0.669 | sensitized by !B |
| A->SUM pos rise delay, greatest over the table (ps) | 918.5 | 2217 | 0.414 | sensitized by !B; at 1.5 ns, 0.1565651 pF |
| A->SUM pos rise transition at the 7.6 point (ps) | 43.53 | 90.05 | 0.483 | sensitized by !B |
| A->SUM pos rise transition, greatest over the table (ps) | 770.7 | 2373 | 0.325 | sensitized by !B; at 1.5 ns, 0.1565651 pF |
| A->SUM pos rise internal energy at the 7.6 point (fJ) | 25.62 | 10.14 | 2.527 | sensitized by !B |
| A->SUM pos rise internal energy, greatest over the table (fJ) | 223.2 | 206.7 | 1.080 | sensitized by !B; at 0.01 ns, 0.1565651 pF |
| A->SUM pos fall delay at the 7.6 point (ps) | 462.9 | 503.6 | 0.919 | sensitized by !B |
| A->SUM pos fall delay, greatest over the table (ps) | 1389 | 1970 | 0.705 | sensitized by !B; at 1.5 ns, 0.1565651 pF |
| A->SUM pos fall transition at the 7.6 point (ps) | 62.68 | 91.76 | 0.683 | sensitized by !B |
| A->SUM pos fall transition, greatest over the table (ps) | 420.3 | 1116 | 0.377 | sensitized by !B; at 1.5 ns, 0.1565651 pF |
| A->SUM pos fall internal energy at the 7.6 point (fJ) | 34.21 | 8.122 | 4.212 | sensitized by !B |
| A->SUM pos fall internal energy, greatest over the table (fJ) | 38.46 | 11.86 | 3.243 | sensitized by !B; at 0.01 ns, 0.0005 pF |
| A->SUM neg rise delay at the 7.6 point (ps) | 325.8 | 484 | 0.673 | sensitized by B |
| A->SUM neg rise delay, greatest over the table (ps) | 1450 | 2823 | 0.514 | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->SUM neg rise transition at the 7.6 point (ps) | 43.71 | 89.95 | 0.486 | sensitized by B |
| A->SUM neg rise transition, greatest over the table (ps) | 768.6 | 2371 | 0.324 | sensitized by B; Gaddra at 1.5 ns, 0.1565651 pF, kit at 0.2823108 ns, 0.1565651 pF |
| A->SUM neg rise internal energy at the 7.6 point (fJ) | 55.17 | 25.47 | 2.166 | sensitized by B |
| A->SUM neg rise internal energy, greatest over the table (fJ) | 252.8 | 222.1 | 1.138 | sensitized by B; at 0.01 ns, 0.1565651 pF |
| A->SUM neg fall delay at the 7.6 point (ps) | 275.4 | 391.1 | 0.704 | sensitized by B |
| A->SUM neg fall delay, greatest over the table (ps) | 798.4 | 1570 | 0.509 | sensitized by B; at 1.5 ns, 0.1565651 pF |
| A->SUM neg fall transition at the 7.6 point (ps) | 36.1 | 60.55 | 0.596 | sensitized by B |
| A->SUM neg fall transition, greatest over the table (ps) | 387.6 | 1101 | 0.352 | sensitized by B; Gaddra at 0.0531329 ns, 0.1565651 pF, kit at 1.5 ns, 0.1565651 pF |
| A->SUM neg fall internal energy at the 7.6 point (fJ) | 29.27 | 8.259 | 3.544 | sensitized by B |
| A->SUM neg fall internal energy, greatest over the table (fJ) | 32.98 | 11.84 | 2.785 | sensitized by B; at 0.01 ns, 0.0005 pF |
| B->SUM pos rise delay at the 7.6 point (ps) | 142.6 | 218.2 | 0.654 | sensitized by !A |
| B->SUM pos rise delay, greatest over the table (ps) | 889.1 | 2181 | 0.408 | sensitized by !A; at 1.5 ns, 0.1565651 pF |
| B->SUM pos rise transition at the 7.6 point (ps) | 42.07 | 88.39 | 0.476 | sensitized by !A |
| B->SUM pos rise transition, greatest over the table (ps) | 769.9 | 2372 | 0.325 | sensitized by !A; at 1.5 ns, 0.1565651 pF |
| B->SUM pos rise internal energy at the 7.6 point (fJ) | 19.05 | 9.608 | 1.983 | sensitized by !A |
| B->SUM pos rise internal energy, greatest over the table (fJ) | 216.4 | 206.1 | 1.050 | sensitized by !A; Gaddra at 0.01 ns, 0.1565651 pF, kit at 0.0531329 ns, 0.1565651 pF |
| B->SUM pos fall delay at the 7.6 point (ps) | 431.4 | 476.1 | 0.906 | sensitized by !A |
| B->SUM pos fall delay, greatest over the table (ps) | 1436 | 2034 | 0.706 | sensitized by !A; at 1.5 ns, 0.1565651 pF |
| B->SUM pos fall transition at the 7.6 point (ps) | 62.48 | 91.86 | 0.680 | sensitized by !A |
| B->SUM pos fall transition, greatest over the table (ps) | 419.7 | 1117 | 0.376 | sensitized by !A; at 1.5 ns, 0.1565651 pF |
| B->SUM pos fall internal energy at the 7.6 point (fJ) | 30.98 | 7.961 | 3.891 | sensitized by !A |
| B->SUM pos fall internal energy, greatest over the table (fJ) | 35.37 | 11.69 | 3.026 | sensitized by !A; at 0.01 ns, 0.0005 pF |
| B->SUM neg rise delay at the 7.6 point (ps) | 383.7 | 469.7 | 0.817 | sensitized by A |
| B->SUM neg rise delay, greatest over the table (ps) | 1564 | 2784 | 0.562 | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->SUM neg rise transition at the 7.6 point (ps) | 44.54 | 91.21 | 0.488 | sensitized by A |
| B->SUM neg rise transition, greatest over the table (ps) | 769.3 | 2373 | 0.324 | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->SUM neg rise internal energy at the 7.6 point (fJ) | 66.27 | 24.86 | 2.666 | sensitized by A |
| B->SUM neg rise internal energy, greatest over the table (fJ) | 264 | 221.5 | 1.192 | sensitized by A; at 0.01 ns, 0.1565651 pF |
| B->SUM neg fall delay at the 7.6 point (ps) | 287.3 | 384.7 | 0.747 | sensitized by A |
| B->SUM neg fall delay, greatest over the table (ps) | 826.7 | 1580 | 0.523 | sensitized by A; at 1.5 ns, 0.1565651 pF |
| B->SUM neg fall transition at the 7.6 point (ps) | 35.99 | 60.66 | 0.593 | sensitized by A |
| B->SUM neg fall transition, greatest over the table (ps) | 387.4 | 1101 | 0.352 | sensitized by A; Gaddra at 0.0531329 ns, 0.1565651 pF, kit at 0.2823108 ns, 0.1565651 pF |
| B->SUM neg fall internal energy at the 7.6 point (fJ) | 31.23 | 8.591 | 3.635 | sensitized by A |
| B->SUM neg fall internal energy, greatest over the table (fJ) | 34.84 | 12.18 | 2.860 | sensitized by A; at 0.01 ns, 0.0005 pF |
| leakage !A&!B (pW) | 61 | 13.6 | 4.485 |  |
| leakage !A&B (pW) | 39.37 | 15.96 | 2.467 |  |
| leakage A&B (pW) | 39.97 | 15.17 | 2.635 |  |
| leakage A&!B (pW) | 54.27 | 15.56 | 3.488 |  |
| leakage, mean of the states (pW) | 48.65 | 15.07 | 3.228 |  |
| pin A capacitance (fF) | 8.828 | 3.645 | 2.422 |  |
| pin B capacitance (fF) | 9.511 | 3.591 | 2.649 |  |

## gad_fa_x1 beside sky130_fd_sc_hd__fa_1

The Gaddra column waits for gad_fa_x1, not drawn yet.

The kit's column waits for operating points that pass char/characterize.tcl's 1% Kirchhoff check at tt (in three states with A = 1 the source currents sum to 1.2% to 1.4% of the largest); its area is given.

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
| sky130_fd_sc_hd__fa_1 worst delay (ps) | 625 | waits | - | waits for operating points that pass char/characterize.tcl's 1% Kirchhoff check at tt (in three states with A = 1 the source currents sum to 1.2% to 1.4% of the largest) |

`make kit-compare` reruns every figure and fails unless each is within 1% of this file
(`make kit-compare-update` rewrites it).  Total-dose behaviour was not simulated; no radiation or silicon results are claimed.
