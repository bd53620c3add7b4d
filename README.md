# Gaddra

Gaddra is a radiation-tolerant standard-cell library and carry-save adder
macro for the SkyWater SKY130 process (kit `sky130A`), for particle-detector
readout.  Every logic nMOS is an `nfet_01v8` enclosed-layout transistor (ELT)
inside a p+ guard ring; pull-ups are `pfet_01v8_hvt`; the logic runs from a
virtual supply VVDD fed by sleep headers, and the true supply VDD arrives on
met2 only.  The requirements are those of the Gaddra specification; the flow
follows the reference paper "Design Flow Methodology for Radiation Hardened
by Design CMOS Enclosed-Layout-Transistor-Based Standard-Cell Library" (Vaz,
Both, Vidor et al., 2018), of which only the abstract and reference list are
at hand.

No radiation or silicon results are claimed: total-dose behaviour was not
simulated, and nothing here has been fabricated.

## Set-up on a fresh machine: two commands

    make signoff    # the main job: build and sign off every cell and the routed block
    make test       # the tests (what .ci/run runs); ends with "N passed, N failed"

Both first run `signoff/setup.sh`, which installs the Debian packages the
scripts call when they are missing (tcl, patch, git, diffutils, strace)
and, through `bash signoff/setup.sh pyenv`, the independent bench's Liberty
reader: the PyPI package pinned in `char/indep/requirements.txt`
(liberty-parser, by another author than the project's own reader), in a
venv `build/pyenv` of the system's python3, with no pip cache and nothing in
HOME; and, through `bash signoff/setup.sh eltenv`, the packages of the
independent Laplace solve of the ELT channel (numpy, scipy and klayout,
pinned in `elt/requirements.txt`) in a venv `build/eltenv`, the same way.  It fails clearly when a tool or the kit is missing.  `.ci/run` installs `make` when it
is missing, prints the unmet list and runs `make test`.

## Tools and where they come from

All EDA tools come with this machine kind (`chip`) and are used where they
lie; none of their files, nor any kit file, is copied into the repository.

| tool | used for |
|---|---|
| Magic 8.3 (`magic`), kit tech `sky130A` | painting cells from Tcl, DRC `drc(full)`, extraction with R and C, LEF |
| Netgen 1.5 (`netgen`), kit setup `sky130A_setup.tcl` | LVS |
| KLayout 0.30 (`klayout`, and the `klayout` module of `$PYTHON_EXE`) | the kit's DRC deck `sky130A_mr.drc`, XOR against the kit's cells, figure measurement, the poly.11 ring locator, the RH.1-RH.4 geometry check, block merge |
| ngspice 45, kit models `libs.tech/combined/sky130.lib.spice` | simulation and characterization |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the Verilog model in the simulation check |
| OpenROAD and OpenSTA (`openroad`, `sta`) | the routed block, its timing and `report_power`; reading the Liberty files (§9.6) |
| Yosys (`yosys`) | reading the Liberty files (`read_liberty -lib`, §9.6) |
| Verilator (`verilator`) | lint and a simulation of the Verilog model without power pins, in the tests |
| liberty-parser (PyPI, pinned) | the independent bench's Liberty reader (§9.4) |
| numpy, scipy, klayout (PyPI, pinned in `elt/requirements.txt`, venv `build/eltenv`) | the independent Laplace solve of the ELT channel, `elt/laplace.py` (`elt/LAPLACE.md`) |
| strace (Debian) | the tests that list every file the independent bench and the Laplace solve open |
| tclsh 8.6 (Debian `tcl`) | glue, tests, Liberty writer |

The kit is `$PDK_ROOT/sky130A` (`/opt/pdk` here).

## Where things are

| folder | concern |
|---|---|
| `tech/figures.tcl` | every fixed figure of the library (§3), one per line with unit and reason |
| `elt/` | the ELT aspect-ratio procedure (§5.1-§5.2, `elt.tcl`: square and annular forms, their inverses, Magic's W), the independent Laplace solve (`laplace.py`), the sweep (`make sweep`, `sweep.md`) and the fit of the procedure's constants (`make elt-fit`, `fit.md`); see `elt/README.md` |
| `sizing/` | logical effort for SKY130 ELTs (§4.2): drive, gate capacitance, parasitic delay, P/N ratios, stacks, output stages (`make sizing`, `sizing/report.md`) |
| `cells/draw.tcl` | drawing procedures shared by the cell scripts (rails, guard ring, well tap, contacts) |
| `cells/<cell>/` | one Magic Tcl script per cell and its hand-written CDL |
| `signoff/` | build, extraction, LVS, DRC, figure measurement, the XOR check and the RH.1-RH.4 radiation-hardening geometry check (`signoff/RHBD.md`) |
| `char/` | simulation, characterization (non-unate arcs: one timing group per sense, worst over the sensitizing states), Liberty and Verilog writers; the independent bench (`char/indep/`, one deck per cell); the FO4 bench beside the kit's inv_1 (`char/fo4/`); the comparison with the kit's cells (`char/kit/`, `char/kit_compare.md`) |
| `views/` | the LEF writer and its check |
| `block/` | the routed block (OpenROAD) and its sign-off |
| `lib/` | committed views: `gaddra.lef`, `gaddra__tt_025C_1v80.lib`, `gaddra__ss_100C_1v60.lib`, `gaddra.v` |
| `tests/` | the test runner, test files, patches for damaged copies (`tests/patches/`), inputs (`tests/cases/`) |
| `UNMET.md` | the unmet list: every figure not met and every item of the specification not yet built |

Everything built goes to `build/` and is never committed.

## Steps, one cell at a time

    make CELL=gad_inv_x1 layout    # build/gad_inv_x1/gad_inv_x1.mag and .gds
    make CELL=gad_inv_x1 figures   # §3 figures measured on the drawing, and §2.3: no areaid.standardc
    make CELL=gad_inv_x1 drc       # Magic drc(full) and the kit's KLayout deck, cell between two gad_gr
    make CELL=gad_inv_x1 lvs       # Magic extraction + netgen against the hand-written CDL
    make CELL=gad_inv_x1 pex       # extraction with R and C for simulation
    make CELL=gad_inv_x1 sim       # ngspice at tt and ss against the Verilog model
    make CELL=gad_inv_x1 lib       # characterization and Liberty
    make CELL=gad_inv_x1 lef       # LEF
    make CELL=gad_inv_x1 rhbd      # RH.1-RH.4 radiation-hardening geometry check (§5.5)
    make signoff-rhbd              # the same on every cell, the abutment array and the routed block
    make sweep                     # the ELT sweep (§5.3): build/sweep/sweep.md, compared with elt/sweep.md; prints its misses
    make sizing                    # logical effort (§4.2): reruns the measurement, compared with sizing/report.md
    make fo4                       # gad_inv_x1 beside the kit's inv_1 on one FO4 bench, compared with char/fo4/report.md
    make kit-compare               # each cell beside the kit's (inv_1, ha_1; fa_1 waits), compared with char/kit_compare.md
    make unmet                     # print the unmet list

Each check prints one line `step<TAB>cell<TAB>pass|fail<TAB>reason` and fails
the build on anything but a pass; a check that cannot run fails too.

## The cells

| cell | size (um) | what it is |
|---|---|---|
| `gad_inv_x1` | 2.30 x 4.76 (5 sites) | inverter: one square nfet_01v8 ELT (inner opening 0.30 um, L 0.15 um, sized by `elt/elt.tcl` for a field-solve W of 1.53 um; its CDL carries Magic's W of the ring, 1.725 um, §5.6) in a p+ guard ring; two pfet_01v8_hvt fingers of 1.595 um (the tallest the cell holds; their gate contact on a pad left of the diffusion) with sources on VVDD; n-well tied to VDD on met2 by a tap on the left edge; the guard ring is contacted to VGND on all four sides (RH.3), and A and Y cross its top strip on met1, where their pins are |
| `gad_ha_x1` | 8.28 x 4.76 (18 sites) | half adder, SUM = A^B, COUT = A&B: n1 = NAND2(A,B), COUT = INV(n1), XNOR = OAI21(A,B; n1), SUM = INV(XNOR); seven square nfet_01v8 ELTs of gad_inv_x1's ring (Magic's W 1.725 um) on three islands in one p+ guard ring, each two-high stack as two rings on one island; five inner pfet_01v8_hvt of 1.265 um and two output stages of gad_inv_x1's two 1.595 um fingers; pins A, B, COUT, SUM on met1 |
| `gad_gr` | 0.46 x 4.76 (1 site) | guard-ring and tap cell: p+ tap to VGND joining the neighbours' rings and their top-strip li1, n+ tap to VDD; the block's well tap and filler |

Adding a cell takes one Magic Tcl script and one hand-written CDL in
`cells/<cell>/`, one independent-bench deck `char/indep/<cell>.sp`, one
`char::cell` line in `char/cells.tcl` (the library's one list of cells,
which the Makefile and the tests read) and the cell's poly.11 count in
`signoff/drc_expected.txt`.

Power: VGND and VVDD are met1 rails on the bottom and top edges, shared
with the mirrored rows; VDD is a met2 strip inside the cell (y 3.40 to
3.70 um) that joins its neighbours' by abutment and is never on a shared
rail.  The only other VDD metal in a cell is the well tap's own met1 pad
under its via1.  VVDD has no header yet (gad_hdr_x4 is on the unmet list):
benches and the block supply it as a pin of its own.

The height, rails, ELT, guard-ring, pin and track figures are in
`tech/figures.tcl`, each with its reason, and `make CELL=<cell> figures`
measures them on the drawing.  Guard-ring strips are centred on the cell's
left, right and bottom edges, so neighbours share them; shapes therefore
stand 0.145 um past the cell outline.  The ring's top strip is contacted
from 0.28 um in from each edge, at most 0.35 um apart (`gr_top_inset`,
`gr_top_pitch`); signal pins are on met1 (`pin_layer`).  Cells may be
mirrored about the x axis and flipped left to right (LEF `SYMMETRY X Y`):
the abutment array of `make signoff-drc` places every cell beside each
other cell in N, FN, FS and S, and the block flow checks every placed
orientation against the LEF (`block/orient_check.tcl`).

## Figures and the runs that made them

Liberty figures of `gad_inv_x1`, read from `lib/` as written by
`make -j4 lib-update` on the tree of commit 73cd3b1 and committed in
e13eabd (the same, to the digits shown, as the earlier run on ff348e2;
Magic-extracted netlist with R and C, ngspice 45, kit models
`sky130.lib.spice`); P is the table point 0.1224745 ns / 0.008847744 pF, Q
the §7.6 point 0.0531329 ns / 0.003395301 pF.

| figure | tt (25 C, 1.80 V) | ss (100 C, 1.60 V) |
|---|---|---|
| cell_rise / cell_fall at P (ns) | 0.0971 / 0.0521 | 0.1205 / 0.0745 |
| cell_rise / cell_fall at Q (ns), the Verilog specify delays at tt | 0.0511 / 0.0289 | 0.0639 / 0.0404 |
| rise_transition / fall_transition at P (ns) | 0.0638 / 0.0403 | 0.0773 / 0.0487 |
| rise_power / fall_power at P (pJ, internal: supply energy less 0.5 C V^2 per edge) | 0.0327 / -0.0199 | 0.0260 / -0.0152 |
| pin A capacitance (pF) | 0.00759 | 0.00744 |
| leakage A=0 / A=1 / cell mean (nW) | 0.00122 / 0.00485 / 0.00304 | 0.01575 / 0.00364 / 0.00969 |
| area (um^2) | 10.948 | 10.948 |

Liberty figures of `gad_ha_x1` from the same run: cell_rise / cell_fall
(ps) of each timing group at P, tt and ss.  Each group's tables are the
worst over the side-input states that sensitize it (here one state per
group; `build/char/gad_ha_x1/<corner>.worst.txt` names it).

| timing group | state | tt | ss |
|---|---|---|---|
| A to COUT, positive_unate | B | 141.4 / 218.1 | 196.5 / 289.3 |
| B to COUT, positive_unate | A | 147.7 / 254.4 | 206.2 / 339.6 |
| A to SUM, positive_unate | !B | 142.6 / 364.3 | 203.1 / 521.6 |
| A to SUM, negative_unate | B | 290.3 / 225.6 | 391.3 / 321.0 |
| B to SUM, positive_unate | !A | 134.2 / 347.7 | 189.9 / 493.2 |
| B to SUM, negative_unate | A | 333.8 / 231.7 | 450.8 / 330.6 |

Pin capacitance A / B 9.03 / 9.72 fF at tt (8.83 / 9.51 fF at ss);
leakage per state !A&!B, !A&B, A&!B, A&B 0.0117, 0.0125, 0.0098, 0.0125
nW at tt, mean 0.0116 nW (ss mean 0.0487 nW); area 39.41 um^2.  The slow
edge is SUM falling when A or B falls with the other at 0: the XNOR node
then rises through the two series hvt pfets of the OAI21.

The fall is faster than the rise: the hvt pfet drives 3.9 times less per
unit W/L than the ELT (`sizing/report.md`), and the two fingers (W/L
2 x 10.6) are as tall as the cell allows: P/N 1.85 over Magic's ELT W,
against 2.34 for the least mean delay in `sizing/report.md` (on the unmet
list).  Leakage holds only what the
device models give on the extracted netlist: Magic extracts no well or
substrate diode.  Methods: `char/README.md`.  The routed block (34
`gad_inv_x1`, 3 `gad_ha_x1`, 256 `gad_gr` in 8 rows, §8 constraints;
cells flipped left to right where OpenROAD's `optimize_mirroring` chose
to) met timing at tt and ss with worst setup slack 4.928 ns (ss, a1 to
s2 through two half adders) and worst hold slack 4.200 ns (tt);
OpenSTA's `report_power`, with input activity 0.1 toggles per 10 ns clock
period and duty 0.5 on every input, gave 14.01 uW at tt and 11.17 uW at
ss; both from `BLOCK_THREADS=1 make -j2 block-signoff` on the tree of
commit c526b82 (`block/README.md`).

On one FO4 bench with the same models (tt, 25 C, 1.80 V; each inverter on
its own Magic extraction with R and C, the kit's read by Magic where the
kit keeps it), gad_inv_x1 gives fall/rise 83.40/130.03 ps (mean 106.72 ps)
against sky130_fd_sc_hd__inv_1's 91.79/137.88 ps (mean 114.83 ps), at 2.48
times its supply charge per cycle and 7.59 against 2.61 fF of input
capacitance (`char/fo4/report.md`, `make -j2 fo4-update` on the tree of
commit 445acf1).

Beside the kit's cells on the characterizer's own bench (each cell on its
own Magic extraction with R and C; `char/kit_compare.md`, `make
kit-compare-update` on the tree of commit 88f05ff), at tt: gad_inv_x1 has
2.92 times inv_1's area, 0.66 and 0.65 times its rise and fall delay at
the §7.6 point, 2.09 times its mean leakage and 2.91 times its input
capacitance; gad_ha_x1 has 3.15 times ha_1's area (39.41 against 12.51
um^2), a worst delay at the §7.6 point of 314.8 against ha_1's 304.5 ps
(A to SUM, falling; at ss 462.9 against 503.6 ps), 1.33 times its mean
leakage (11.59 against 8.72 pW; 3.23 times at ss) and 2.0 to 4.2 times
its internal energy per edge.  The kit's fa_1 waits (on the unmet list).

The ELT procedure (`elt/README.md`) follows a field solve: its corner
constant Kc = 0.5586 and arm terms were fitted to `elt/laplace.py` on 28
geometries (`elt/fit.md`, `make -j2 elt-fit` at commit 788181c); on the 16
sweep geometries, none of them in the fit, it lies within 0.6% of the
solve but one (+1.85% at inner side / L = 0.56), and 15 of them lie more
than 3% below Magic's W (from -3.1% to -28.3%; `elt/sweep.md`,
`make -j2 sweep` at commit 788181c; each miss on the unmet list).
