# The routed block

Gaddra specification §10: a small block of the library's row cells, placed
and routed by OpenROAD with the constraints of §8, then signed off on the
merged GDS.  `make block-signoff` runs every step; each step also has a
target of its own (see `block/block.mk`).  Everything is written under
`build/block/`; nothing there is committed.

| file | what it does |
|---|---|
| `gad_block.v` | the block, written directly, not generated: four six-stage inverter chains (a0..a3 to y0..y3), a fan-out tree (a4 to z0..z5) and three half adders (h0 adds the middle nets of chains 0 and 1, h1 those of chains 2 and 3, h2 their two carries; outputs s0, s1, s2, k2), 34 `gad_inv_x1` and 3 `gad_ha_x1`: every logic cell of `char/cells.tcl`, every SUM and COUT used (tests/test_block.tcl checks the list against the file) |
| `gad_block.sdc` | the constraints of §8 (virtual clock vclk, 10 ns; 2 ns input and output delay; 0.1 ns input transition; 0.005 pF load; derates 0.95 / 1.05; max transition 1.5 ns; max fanout 10) |
| `config.tcl` | the block's own settings (core size, tap distance, power straps, the router's seed, the report_power input activity), each with its reason and each read by a block script; cell figures come from `tech/figures.tcl` |
| `floorplan.tcl` | rows of `gad_site`, tracks from the figures, `gad_gr` taps and end caps, the power grid (`power.tcl`) |
| `power.tcl` | VGND and VVDD: met1 rails (pdngen followpins) and met4 straps; VDD: met2 lines over the cells' VDD strips, met4 straps and via2 + via3 stacks, never on met1 (§2.4; the file says why pdngen does not draw VDD) |
| `place.tcl` | placement, I/O pins, `gad_gr` in every gap; `optimize_mirroring` (left-right flips, as OpenROAD-flow-scripts' detailed placement runs it) only when every cell's LEF declares `SYMMETRY Y`, not run otherwise |
| `orient_check.tcl` | every placed instance in a row and in an orientation its row and its cell's LEF `SYMMETRY` allow (N and FS; FN and S only with `SYMMETRY X Y`); OpenROAD's `check_placement` does not look at `SYMMETRY` (orient.txt) |
| `route.tcl`, `route_verdict.tcl` | global and detailed route; the router's own DRC report judged |
| `power_check.tcl` | VDD off met1 and li1, one met2 line per row joined to the straps, every supply pin on its net |
| `merge.py` | KLayout: the routed DEF with the technology and library LEF, each cell refilled from its own GDS; routing vias flattened; pin shapes also copied from the pin datatype (16) to drawing (20) |
| `gds2mag.tcl` | Magic's copy of the merged GDS for the project's Magic DRC script |
| `v2spice.tcl`, `lvs.tcl` | Magic extraction of the merged GDS by `signoff/extract.tcl` (extraction warnings kept and failed on); the schematic from `gad_block.v` and the cells' CDL (escaped names renamed); netgen with the kit's setup |
| `rcx.tcl`, `sta.tcl`, `sta_verdict.tcl` | OpenRCX with the corner's RC rules (tt: `rules.openrcx.sky130A.nom.calibre`, ss: `...max.calibre`, §6); OpenSTA per corner; the verdict, which also fails on an instance whose cell the Liberty file lacks (OpenSTA links it as a black box with only a warning and times nothing through it; with the Liberty of gad_inv_x1 alone the three half adders were black boxes and the step passed before this check) |
| `power_report.tcl`, `power_report_verdict.tcl` | OpenSTA's `report_power` per corner (§9.6) with the corner's Liberty file and parasitics; the verdict fails on any warning, error or critical message, a non-zero exit, an unannotated driver, or no switching power, and cannot decide on a missing, cut or garbled output (power_report.txt; not the power grid, which is `power_check.tcl`) |
| `sdc_check.tcl` | compares the SDC and the corner-RC pairs with a table written by reading §8 and §6 (run by `tests/test_block.tcl`) |
| `gate.tcl` | prints every verdict and the step times, writes `build/block/block.txt` |

DRC uses the project's sign-off scripts (`signoff/drc_magic.tcl`,
`signoff/drc_klayout.tcl`, `signoff/drc_verdict.tcl` with
`signoff/drc_expected.txt`): Magic drc(full) must show exactly the listed
poly.11 count per instance of each cell (10 per `gad_inv_x1`, 70 per
`gad_ha_x1`), each box on an ELT ring's gate
(`signoff/drc_rings.py`, rings.txt), and nothing else, and the kit's
KLayout deck no item.  The RH.1-RH.4 check (`signoff/rhbd.py`) runs on the
merged GDS through `make signoff-rhbd`.

Parasitics: timing uses OpenRCX extraction of the routed block with the
kit's calibre RC rules of each corner; no wire-RC estimate (`set_wire_rc`)
is used, because placement is not timing-driven and nothing is resized.

Verdicts are judged against settings that `block/block.mk` sets with
`override` (the corners, their RC rules, the DRC expectations), so that
neither the environment nor the command line changes them.  `BLOCK_LEF`
and `BLOCK_LIB_<corner>` may point at other files for a trial run; a
changed path remakes what was made from it.

## report_power (§9.6)

Input activity, fixed in `config.tcl`: `set_power_activity -input
-activity 0.1 -duty 0.5`, that is 0.1 toggles per period of the SDC's
virtual clock vclk (10 ns) and high half the time, on every input;
OpenSTA propagates it through the cells.  Switching power is
OpenSTA's 0.5·C·V² per toggle on the extracted net capacitance; internal
power is from the Liberty tables (which hold no switching energy).

With the Liberty files of commit c0328bf (`power_lut_template` with
`variable_1 : input_net_transition`) OpenSTA stops with "Critical 226 ... unsupported
table axes" at both corners, and the step fails.  With copies of the
same files whose `power_lut_template` axis reads `input_transition_time`
(that line only), on the tree of commit c68a13b (branch h-block) with
`make -j2 block-signoff BLOCK_THREADS=2
BLOCK_LIB_tt=build/pw/gaddra__tt_025C_1v80.lib
BLOCK_LIB_ss=build/pw/gaddra__ss_100C_1v60.lib` (OpenSTA 3.1.0, OpenROAD
26Q2), the step passed with no warning, as did every other step:

| corner | total (W) | internal | switching | leakage |
|---|---|---|---|---|
| tt (nom RC) | 6.607864e-06 | 2.031925e-06 | 4.575830e-06 | 1.085764e-10 |
| ss (max RC) | 5.291573e-06 | 1.678322e-06 | 3.612927e-06 | 3.249934e-10 |

Those figures are of the block of 34 `gad_inv_x1` (the captured reports
tests/fixtures/block_report_power_{tt,ss}.rpt).  The block with the
three `gad_ha_x1` was run on the tree of commit c526b82 (main, with the
committed Liberty that `make -j4 lib-update` wrote with gad_ha_x1, merged
into branch h-block) by `BLOCK_THREADS=1 make -j2 block-signoff`.  Every
step passed: route (no router item), power grid, orientation, DRC (Magic
poly.11 550 of 550 expected, 10 on each `gad_inv_x1` and 70 on each
`gad_ha_x1`, nothing else; KLayout no item), LVS (unique match), timing
(worst setup slack 4.9283 ns at ss, on a1 to s2 through h0/COUT and
h2/SUM; worst hold slack 4.1995 ns at tt, a4 to z5) and report_power:

| corner | total (W) | internal | switching | leakage |
|---|---|---|---|---|
| tt (nom RC) | 1.400548e-05 | 7.353640e-06 | 6.651699e-06 | 1.379448e-10 |
| ss (max RC) | 1.116543e-05 | 5.922792e-06 | 5.242153e-06 | 4.812514e-10 |

`make build/rhbd/gad_block/verdict.txt` on the same merged GDS: RH.1-RH.4
0 violations (37 guard rings, one per logic instance; 43 n-diffusion
islands, three in each `gad_ha_x1`).

## Flips (§2.5)

Every MACRO of `lib/gaddra.lef` now declares `SYMMETRY X Y`, so the flow
runs `optimize_mirroring`; in the run above it placed 8 `gad_inv_x1` FN
and 10 S, and 8 `gad_gr` FN or S; the three `gad_ha_x1` stayed in their
rows' orientations (h0 N, h1 and h2 FS).  The figures below are of
earlier runs with the block of 34 `gad_inv_x1`.

`optimize_mirroring` mirrored 15 of the 34 `gad_inv_x1` (FN and S) when
it was run regardless of the LEF, and `check_placement` said nothing;
`orient_check.tcl` fails that (tests/patches/block_place_mirror_always.patch).
`check_placement` also said nothing when one instance was turned top to
bottom against its row (N in an FS row, its rails facing the wrong way;
tests/patches/block_place_one_row_flip.patch); `orient_check.tcl` fails
that under any SYMMETRY.
With a build-local copy of `lib/gaddra.lef` whose two MACROs declare
`SYMMETRY X Y` (`make -j2 block-signoff BLOCK_THREADS=2
BLOCK_LEF=build/xy/gaddra.lef`, with the Liberty copies above, in a copy
of the tree of commit c68a13b), the flow ran `optimize_mirroring`
(15 `gad_inv_x1` mirrored; 6 `gad_gr` taps and end caps were also placed
FN or S), and route, power grid, orientation, DRC (Magic
poly.11 340 of 340 expected, nothing else; KLayout no item), LVS, timing
(worst setup slack 5.5391 ns at ss, worst hold slack 4.1930 ns at tt) and
report_power (total 6.572767e-06 W at tt, 5.261170e-06 W at ss) all
passed.

`place_pins` takes no seed here: given `-random_seed`, OpenROAD 26Q2
printed "PPL-0113 -random and -random_seed are obsolete" and skipped pin
placement, so `config.tcl` has no I/O seed.

Total-dose behaviour was not simulated; no radiation or silicon results
are claimed.
