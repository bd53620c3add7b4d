# Unmet list

Gaddra specification §13.3: every figure not yet met and every cell, view,
row and fault of the specification not yet built, each with its reason.
CI prints this file on every run.  No release is cut while it holds a row.

| item | section | reason |
|---|---|---|
| poly.11 in gad_inv_x1: Magic's drc(full) draws 10 "No bends in transistors (poly.11)" errors on each instance's closed poly ring and exit arm (10 with the cell between two gad_gr, 600 on the abutment array's 60 inverters in N, FN, FS and S, 340 in the routed block of 34) | §5.4, §9.1 | the sky130A rule set forbids bent gates, and an enclosed gate is bent by nature; not waived: signoff/drc_expected.txt holds the count per cell, and the DRC verdict fails on any other count per instance, on any poly.11 box that lies on no ELT ring (signoff/drc_rings.py), or on any other error |
| poly.11 in gad_ha_x1: 10 on each of its 7 rings, 70 per instance (70 with the cell between two gad_gr, 4200 on the abutment array's 60 half adders) | §5.4, §9.1 | as gad_inv_x1's: the sky130A rule set forbids bent gates; not waived, counted per instance by signoff/drc_expected.txt |
| gad_fa_x1 mirror full adder | §4 | not drawn yet (central cell) |
| gad_cmp42_x1 4:2 compressor | §4 | not drawn yet (central cell) |
| gad_hdr_x4 sleep header, with its VVDD droop and off-state leakage test | §4, §9.3 | not drawn yet (central cell); until then VVDD is a supply pin of its own in every bench and in the block |
| gad_inv_x2, gad_inv_x4, gad_buf_x4, gad_ha_x2, gad_fa_x2 drive variants | §4 | next release; not drawn |
| output buffers of gad_ha_x1, gad_fa_x1 and gad_cmp42_x1 (SUM, COUT, CARRY) | §4.2 | sized in sizing/report.md (an odd chain of 1, 2.70 and 7.28 units for 0.1565651 pF), not drawn: gad_ha_x1 drives SUM and COUT each by one stage of gad_inv_x1's size (its x1 drive); gad_fa_x1 and gad_cmp42_x1 are not drawn |
| gad_ha_x1's two-ELT stacks drawn as two rings on one island sharing the uncontacted outer diffusion as the middle node | §4.2 | the form was chosen from sizing/report.md's separate-ring measurements (nested rings: outer input 13.02 fF, g 1.673; separate rings 7.76 fF, 1.19), but the sizing bench has not simulated the shared-outer form itself; only the cell's own characterization measures it |
| gad_ha_x1 pull-up sizes | §4.2 | output stages P/N 1.849 as gad_inv_x1's (short of the least mean delay, as above); the five inner pfets (NAND2 and OAI21) are 1.265 um, the tallest the cell holds with their gate pads below the diffusion; not sized by logical effort |
| ff corner Liberty gaddra__ff_n40C_1v95.lib | §6 | next release |
| ff125 leakage report by a make target | §6, §11.3 | not built: the ff models at 125 C have not been run |
| comparison with the kit's sky130_fd_sc_hd cells: sky130_fd_sc_hd__fa_1 and gad_fa_x1 | §7.1 | partly built: char/kit_compare.md (`make kit-compare`, rerun by CI and compared within 1%) gives gad_inv_x1 beside inv_1 and gad_ha_x1 beside ha_1 at tt and ss, each on its own Magic extraction with R and C and the project's characterizer (area, delay, output transition, internal energy, leakage per state, input capacitance); the kit's fa_1 is not characterized: the characterizer's Kirchhoff check (1%) fails on its extraction at tt in three states with A = 1 (1.2% to 1.4%, at both gmin values; ss passes); gad_fa_x1 is not drawn; the run time with fa_1 in it has not been measured against the CI limit |
| gad_ha_x1 beside sky130_fd_sc_hd__ha_1 | §7.1 | figures where the half adder falls behind the kit's (char/kit_compare.md, `make kit-compare-update` on 88f05ff): area 39.41 against 12.51 um2 (3.150 times: seven ELTs in guard rings); mean leakage 11.59 against 8.72 pW at tt (1.33 times) and 48.65 against 15.07 pW at ss (3.23 times); internal energy at the §7.6 point 2.0 to 4.2 times ha_1's on every arc and edge at tt and ss; input capacitance 2.42 (A) and 2.66 (B) times; three tt delays at the §7.6 point, all with a falling output: B to COUT 199.0 against 189.8 ps, A to SUM positive unate 314.8 against 304.5 ps (B = 0: the XNOR node rises through two series hvt pfets), B to SUM positive unate 293.5 against 288.8 ps; every other delay and every output transition at tt and ss is below ha_1's |
| one-page datasheet per cell | §1.1 | comes in a later issue |
| 8-bit four-operand carry-save macro, its views and acceptance tests | §11 | not built: needs gad_cmp42_x1, gad_fa_x1 and gad_hdr_x4 |
| ELT test structures | §12 | next release |
| F1 (CIN swapped with X4 on gad_cmp42_x1) | §13.1 | gad_cmp42_x1 not drawn yet |
| F2 (the full adder's inner carry node cut) | §13.1 | gad_fa_x1 not drawn yet |
| F4 (the header gate tied to its on state) | §13.1 | gad_hdr_x4 not drawn yet |
| independent bench at every table point | §7.7, §9.4 | every Liberty entry type is judged at some of the 25 points of each table and corner, not at every entry: gad_inv_x1 at 6 (P and Q on the diagonal; two mirror pairs off it), gad_ha_x1 at 5 (P; the same two mirror pairs), each of its six timing groups (COUT from A and B; SUM from A and B, positive and negative unate) |
| tt cell_fall of gad_inv_x1 at (1.5 ns, 0.0005 pF) within 5% or 2 ps of the independent bench | §9.4 | a listed miss: the two benches' 1.5 ns input edges have the same 20%-80% time but not the same shape (bench: a heavily loaded gad_inv_x1; characterizer: a rescaled gate edge), and there the output switches before the input reaches 50%; Liberty -0.0496 ns, bench -0.0534 ns, bound 0.0027 ns, negative in both (`.ci/run` on a fresh clone of commit 8a2abf0, after gad_inv_x1's resize; before it, at commit b11586f, -0.0635 against -0.0678 ns) |
| tt fall_power of gad_inv_x1 at (1.5 ns, 0.0005 pF) within 10% of the independent bench | §9.4 | a listed miss for the same edge-shape reason; the figure is a difference of two nearly equal energies: Liberty -0.000437 pJ, bench -0.000206 pJ (same run; before the resize 0.000173 against 0.000343 pJ) |
| n-well and substrate diodes in simulation and leakage | §7.5, §9.3 | Magic's extraction gives no well or substrate diode, so junction leakage is in no simulation and in no leakage figure |
| internal energy of an input edge that switches two outputs | §7.5 | each output's rise_power/fall_power table holds the whole cell's internal energy of the edge (the supplies' energy less the switched load's 0.5 C V^2), so where one input edge switches both COUT and SUM of gad_ha_x1 (A or B rising with the other input at 1, or falling), a tool that adds the two outputs' tables counts the shared part twice; the energy has not been split between the outputs |
| field solve against Magic's W for each drawn ELT: each datasheet's delay change for the other W | §5.6 | partly built: the procedure follows the field solve (elt/elt.tcl, constants fitted to elt/laplace.py in elt/fit.md); gad_inv_x1's CDL carries Magic's W of its ring (elt::magic_w 1.725 um against the procedure's 1.53 um; tests/test_cells.tcl and LVS); char/README.md says the characterization simulates Magic's W and gives the delay change of the other W (char/fo4/whatif.md, which CI does not rerun); no datasheet is built |
| RH.1-RH.4 check on bit slices and the macro | §5.5 | no slice or macro is drawn yet; signoff/rhbd.py runs on any GDS and is run on every cell, the abutment array and the routed block by `make signoff-rhbd` |
| ELT sweep miss sq_d028_l015_a015 proc/magic | §5.3, §5.6 | the procedure's W 1.4519 um against Magic's 1.6450 um (-11.7%), elt/sweep.md (`make -j2 sweep` at commit 788181c): Magic's mean perimeter counts each corner as a whole square and exceeds the field solve; a result, not tuned away; where a cell's ELT misses so, its CDL carries Magic's W (§5.6) |
| ELT sweep miss sq_d030_l015_a015 proc/magic | §5.3, §5.6 | the procedure's W 1.5319 um against Magic's 1.7250 um (-11.2%), elt/sweep.md (`make -j2 sweep` at commit 788181c): Magic's mean perimeter counts each corner as a whole square and exceeds the field solve; a result, not tuned away; where a cell's ELT misses so, its CDL carries Magic's W (§5.6) |
| ELT sweep miss sq_d030_l015_a000 proc/magic | §5.3, §5.6 | the procedure's W 1.5352 um against Magic's 1.8000 um (-14.7%), elt/sweep.md (`make -j2 sweep` at commit 788181c): Magic's mean perimeter counts each corner as a whole square and exceeds the field solve; a result, not tuned away; where a cell's ELT misses so, its CDL carries Magic's W (§5.6) |
| ELT sweep miss sq_d050_l018_a015 proc/magic | §5.3, §5.6 | the procedure's W 2.4000 um against Magic's 2.6450 um (-9.3%), elt/sweep.md (`make -j2 sweep` at commit 788181c): Magic's mean perimeter counts each corner as a whole square and exceeds the field solve; a result, not tuned away; where a cell's ELT misses so, its CDL carries Magic's W (§5.6) |
| ELT sweep miss sq_d100_l025_a015 proc/magic | §5.3, §5.6 | the procedure's W 4.5575 um against Magic's 4.9250 um (-7.5%), elt/sweep.md (`make -j2 sweep` at commit 788181c): Magic's mean perimeter counts each corner as a whole square and exceeds the field solve; a result, not tuned away; where a cell's ELT misses so, its CDL carries Magic's W (§5.6) |
| ELT sweep miss sq_d200_l015_a000 proc/magic | §5.3, §5.6 | the procedure's W 8.3352 um against Magic's 8.6000 um (-3.1%), elt/sweep.md (`make -j2 sweep` at commit 788181c): Magic's mean perimeter counts each corner as a whole square and exceeds the field solve; a result, not tuned away; where a cell's ELT misses so, its CDL carries Magic's W (§5.6) |
| ELT sweep miss sq_d028_l050_a000 proc/magic | §5.3, §5.6 | the procedure's W 2.2372 um against Magic's 3.1200 um (-28.3%), elt/sweep.md (`make -j2 sweep` at commit 788181c): Magic's mean perimeter counts each corner as a whole square and exceeds the field solve; a result, not tuned away; where a cell's ELT misses so, its CDL carries Magic's W (§5.6) |
| ELT sweep miss sq_d100_l050_a015 proc/magic | §5.3, §5.6 | the procedure's W 5.1169 um against Magic's 5.9250 um (-13.6%), elt/sweep.md (`make -j2 sweep` at commit 788181c): Magic's mean perimeter counts each corner as a whole square and exceeds the field solve; a result, not tuned away; where a cell's ELT misses so, its CDL carries Magic's W (§5.6) |
| ELT sweep miss sq_d200_l025_a015 proc/magic | §5.3, §5.6 | the procedure's W 8.5575 um against Magic's 8.9250 um (-4.1%), elt/sweep.md (`make -j2 sweep` at commit 788181c): Magic's mean perimeter counts each corner as a whole square and exceeds the field solve; a result, not tuned away; where a cell's ELT misses so, its CDL carries Magic's W (§5.6) |
| ELT sweep miss an_d036_l015_a015 proc/magic | §5.3, §5.6 | the procedure's W 1.5502 um against Magic's 1.6900 um (-8.3%), elt/sweep.md (`make -j2 sweep` at commit 788181c): Magic's mean perimeter counts each corner as a whole square and exceeds the field solve; a result, not tuned away; where a cell's ELT misses so, its CDL carries Magic's W (§5.6) |
| ELT sweep miss an_d036_l015_a000 proc/magic | §5.3, §5.6 | the procedure's W 1.5726 um against Magic's 1.6900 um (-6.9%), elt/sweep.md (`make -j2 sweep` at commit 788181c): Magic's mean perimeter counts each corner as a whole square and exceeds the field solve; a result, not tuned away; where a cell's ELT misses so, its CDL carries Magic's W (§5.6) |
| ELT sweep miss an_d050_l018_a000 proc/magic | §5.3, §5.6 | the procedure's W 2.1245 um against Magic's 2.2600 um (-6.0%), elt/sweep.md (`make -j2 sweep` at commit 788181c): Magic's mean perimeter counts each corner as a whole square and exceeds the field solve; a result, not tuned away; where a cell's ELT misses so, its CDL carries Magic's W (§5.6) |
| ELT sweep miss an_d100_l025_a015 proc/magic | §5.3, §5.6 | the procedure's W 3.9399 um against Magic's 4.2400 um (-7.1%), elt/sweep.md (`make -j2 sweep` at commit 788181c): Magic's mean perimeter counts each corner as a whole square and exceeds the field solve; a result, not tuned away; where a cell's ELT misses so, its CDL carries Magic's W (§5.6) |
| ELT sweep miss an_d036_l050_a015 proc/magic | §5.3, §5.6 | the procedure's W 2.3892 um against Magic's 2.8600 um (-16.5%), elt/sweep.md (`make -j2 sweep` at commit 788181c): Magic's mean perimeter counts each corner as a whole square and exceeds the field solve; a result, not tuned away; where a cell's ELT misses so, its CDL carries Magic's W (§5.6) |
| ELT sweep miss an_d100_l050_a000 proc/magic | §5.3, §5.6 | the procedure's W 4.5841 um against Magic's 4.9600 um (-7.6%), elt/sweep.md (`make -j2 sweep` at commit 788181c): Magic's mean perimeter counts each corner as a whole square and exceeds the field solve; a result, not tuned away; where a cell's ELT misses so, its CDL carries Magic's W (§5.6) |
| x.2 on 45-degree rings in the kit's KLayout deck, as §5.4 and the project's facts state it | §5.4 | not seen: the sweep's octagonal rings gave no item in sky130A_mr.drc (elt/sweep.md, DRC section; the deck's poly.with_angle check does not flag their 135-degree corners), while Magic gives x.2 on each; the statement in the facts file (not the project's to edit) stands against this result |
| gad_inv_x1 P/N short of the least mean delay | §4.2 | sizing/report.md (`make -j2 sizing-update` on 6611911) gives P/N 2.339 over Magic's ELT W (pfet 4.034 um, 2 x 2.017 um; within 1% of the least from 3.397 to 4.671 um). The 5-site, 4.76 um cell holds at most 2 x 1.595 um = 3.19 um (P/N 1.849): the pfet diffusion starts 0.18 um above the n-well edge (diff/tap.8), which the guard ring's top strip fixes (diff/tap.11), and hvtp ends 0.38 um from the mirrored row (hvtp.2); more fingers of that height are slower on the sizing bench. 73.38 ps against 72.11 ps on the fitted curve (+1.8%); a taller cell or a lower ring strip would be needed |
