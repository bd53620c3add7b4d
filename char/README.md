# char/ — simulation, characterization, Liberty and Verilog views

Gaddra specification §6, §7, §9.3, §9.4.  Plain tclsh scripts around
ngspice (one thread per run, `.spiceinit` with `num_threads=1` and
`OMP_NUM_THREADS=1`), Icarus Verilog and the kit's combined models
(`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, at the corner's
section).  Everything runs on the Magic-extracted netlist with R and C
(`make CELL=x pex` → `build/x/x.pex.spice`); work files go to `build/char/`.
No radiation or silicon results are claimed; total-dose behaviour was not
simulated.

| make target | what it does |
|---|---|
| `make CELL=x sim` | §9.3 bench at tt and ss, judged by `sim_judge.tcl` → `build/char/x/sim.txt` |
| `make CELL=x lib` | characterize x at tt and ss → `build/char/x/x__<corner>.lib` |
| `make signoff-char` | every cell: sim; Liberty regenerated and the committed one checked against it; each committed Liberty read by `sta`, `openroad` and `yosys` with `report_power` in `sta` (`build/char/libread.txt`); `lib/gaddra.v` checked against the committed tt Liberty; independent bench; corners against §6 |
| `make lib-update` | regenerate the committed `lib/gaddra__tt_025C_1v80.lib`, `lib/gaddra__ss_100C_1v60.lib` and `lib/gaddra.v`; then run `tclsh char/d4_patches.tcl` so the test bugs in `tests/patches/d4_*.patch` match them |

## Files

| file | role |
|---|---|
| `corners.tcl` | the §6 table, one corner per line (section, °C, V, RC rules, Liberty name) |
| `cells.tcl` | per cell: kind (logic or tap), inputs, outputs, function; the pg_pin types |
| `common.tcl` | helpers of the bench and the characterizer (ports from the CDL, area, ngspice runner) |
| `sim.tcl`, `sim_judge.tcl` | §9.3 bench and its verdict |
| `characterize.tcl` | §7 figures → `build/char/<cell>/<corner>.data` |
| `liberty.tcl` | Liberty writer; the power template's first axis is `input_transition_time`, as in the kit's hd Liberty (OpenSTA's `report_power` stops on `input_net_transition` there: "unsupported table axes", message 226) |
| `libparse.tcl` | strict reader of that Liberty (any unknown line fails) |
| `libcheck.tcl` | §9.4: committed figure within 1% (times: or 0.5 ps) of the regenerated one |
| `libread.tcl` | §9.6: each Liberty read by OpenSTA, OpenROAD and Yosys (`read_liberty -lib`); any warning, error or critical line, a non-zero exit or a wrong cell count fails; `report_power` in OpenSTA on one instance of every cell must give internal, leakage and total power above zero |
| `verilog.tcl`, `vcheck.tcl` | §7.6 Verilog models from the tt Liberty, and their check.  Each module has two forms under the kit's macro `USE_POWER_PINS`: defined, the CDL's ports and an output that is x unless VVDD = VDD = 1 and VGND = 0; not defined, the signal ports only (netlists from Yosys and OpenROAD carry no power pins).  Verilator `--lint-only -Wall` gives only SPECIFYIGN; the file turns off DECLFILENAME and MULTITOP (one file of many modules) and, around the tap cell's rail ports, UNUSEDSIGNAL, and says why |
| `corner_check.tcl` | corners.tcl against `tests/cases/char_corners_expected.txt` (written by reading §6) |
| `indep/` | the independent bench: hand-written decks, `run.tcl`, `compare.tcl` |
| `d4_patches.tcl` | writes the deliberate test bugs `tests/patches/d4_*.patch` |

## Methods

- **Input waveform.** The table's input transition is a 20%–80% time.  Each
  input edge is a real gate edge rescaled in time: per corner, a 0.1224745 ns
  linear ramp drives two gad_inv_x1 in a chain, the second loaded by
  0.02305614 pF; that output edge's first-crossing times at 31 levels
  (0.1% … 99.9%) are the shape.  For an index S the PWL source takes those
  points with time scaled by S/(t80−t20), so it passes through 20% and 80%
  exactly; the end points are set to the rails.  The sweep measures each
  input's 20%–80% again and fails if it is off by more than 0.1%.
- **Delay, transition.** 50%–50%; output 20%–80%, unscaled.  All 25
  (transition, load) points run as 25 copies of the cell in one transient.
  A delay may come out negative (slow input, low switching threshold).
- **Internal energy** (`rise_power`, `fall_power`, pJ): energy from VVDD and
  VDD over the edge's window less 0.5·C·V² of the load (the kit's split: the
  tool adds 0.5·C·V² per edge), so a falling edge can be negative.
- **Pin capacitance.** Charge into the input over its whole rising edge, and
  over its falling edge, over V, at the §7.6 point; the two must agree within
  1%; the Liberty value is their mean.
- **Leakage.** Operating point of one copy per input vector at gmin
  1e-18 S (at ngspice's default, 1e-12 S per junction, the A=0 leakage of
  gad_inv_x1 at tt comes out about 3.6 times larger), again at 1e-20 S
  (must agree within 1%), Kirchhoff's law over the cell's sources within 1%.  Power = V × current from VVDD and VDD.
  `cell_leakage_power` is the mean of the states.  The outputs of these
  operating points must equal the declared function.
- **pg_pins.** VGND `primary_ground`; VVDD `primary_power` (every pull-up
  source is on the virtual supply); VDD `nwell` with
  `physical_connection : device_layer` (in the logic cells true VDD only
  biases the pfet n-well; its current is junction leakage).  VVDD carries
  `related_bias_pin : VDD`.  gad_gr: `is_tap_cell`, `dont_touch`,
  `dont_use`, area and pg_pins, no pins or timing.
- **gad_gr DC test (§9.3).** No device in the extracted netlist, and with
  VDD at the corner voltage, VGND at 0 and VVDD once at the corner voltage
  and once at 0 V, no source carries more than 1 pA: no resistive path below
  about 1.6 TΩ joins two rails, and VDD never feeds VVDD.  Magic extracts no
  n-well/substrate diode, so the well's own leakage is not in this test.
  A 1 GΩ bridge from VDD to VVDD carries current only asleep (VVDD at
  0 V): tests/test_char.tcl adds one to a copy of the extracted netlist
  (`tests/patches/d4_char_tap_bridged.patch`), runs this test on it and
  expects it to fail asleep (about 1.8 nA at tt).
- **Independent bench** (`indep/`, no code shared with the characterizer).
  The cell is driven by a real driver (ramp → two gad_inv_x1, the second
  loaded by a capacitor the deck's own `.control` loop sets so that the
  cell's input edge has the index's 20%–80% time, checked within 1%), at
  P = (0.1224745 ns, 0.008847744 pF) and Q = (0.0531329 ns, 0.003395301 pF).
  Bounds: delays 5% or 2 ps, whichever larger (§9.4); transitions 10% or
  2 ps (the two benches' input tails differ); energies and capacitance 5%;
  leakage per state and the mean 2%; timing sense and function equal.
