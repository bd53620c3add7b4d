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
| `make fo4` | the FO4 bench (below) on gad_inv_x1 and on the kit's sky130_fd_sc_hd__inv_1 at tt → `build/fo4/report.md`, checked against the committed `char/fo4/report.md` (each figure within 1%) → `build/fo4/check.txt` |
| `make fo4-update` | the same run, written to `char/fo4/report.md` |
| `make fo4-whatif` | §5.6 what-if: gad_inv_x1 with the ELT procedure's W in place of Magic's, on the FO4 bench and at the tt arc's §7.6 point → `build/fo4/whatif/whatif.md`; `make fo4-whatif-update` writes `char/fo4/whatif.md` |
| `make kit-compare` | §7.1: the kit's inv_1, ha_1 and fa_1 extracted where the kit keeps them, characterized by `characterize.tcl` beside the Gaddra cells at tt and ss → `build/char/kit/kit_compare.md`, checked against the committed `char/kit_compare.md` (each figure within 1%, every row and section) → `build/char/kit/check.txt`; `make kit-compare-update` writes `char/kit_compare.md` (below) |

## Files

| file | role |
|---|---|
| `corners.tcl` | the §6 table, one corner per line (section, °C, V, RC rules, Liberty name) |
| `cells.tcl` | per cell: kind (logic or tap), inputs, outputs, function; the pg_pin types |
| `common.tcl` | helpers of the bench and the characterizer (ports from the CDL, area, ngspice runner) |
| `sim.tcl`, `sim_judge.tcl` | §9.3 bench and its verdict |
| `characterize.tcl` | §7 figures → `build/char/<cell>/<corner>.data`, and which side-input state gave each worst value → `<corner>.worst.txt` |
| `liberty.tcl` | Liberty writer; the power template's first axis is `input_transition_time`, as in the kit's hd Liberty (OpenSTA's `report_power` stops on `input_net_transition` there: "unsupported table axes", message 226) |
| `libparse.tcl` | strict reader of that Liberty (any unknown line fails) |
| `libcheck.tcl` | §9.4: committed figure within 1% (times: or 0.5 ps) of the regenerated one |
| `libread.tcl` | §9.6: each Liberty read by OpenSTA, OpenROAD and Yosys (`read_liberty -lib`); any warning, error or critical line, a non-zero exit or a wrong cell count fails; `report_power` in OpenSTA on one instance of every cell must give internal, leakage and total power above zero |
| `verilog.tcl`, `vcheck.tcl` | §7.6 Verilog models from the tt Liberty, and their check.  Each module has two forms under the kit's macro `USE_POWER_PINS`: defined, the CDL's ports and an output that is x unless VVDD = VDD = 1 and VGND = 0; not defined, the signal ports only (netlists from Yosys and OpenROAD carry no power pins).  A related pin with one timing group gives `(A => Y) = (rise, fall);`; a non-unate one (two groups) gives one conditional path per sensitizing side-input state, with its sense's polarity and its group's delays, as the kit's ha_1/fa_1 models write them: `if (B == 1'b0) (A +=> SUM) = ...;` and `if (B == 1'b1) (A -=> SUM) = ...;` (Icarus 13 with `-gspecify` takes each with its own delay; tests/test_char.tcl runs it).  Verilator `--lint-only -Wall` gives only SPECIFYIGN; the file turns off DECLFILENAME and MULTITOP (one file of many modules) and, around the tap cell's rail ports, UNUSEDSIGNAL, and says why |
| `corner_check.tcl` | corners.tcl against `tests/cases/char_corners_expected.txt` (written by reading §6) |
| `indep/` | the independent bench (below): `run.tcl`, `compare.tcl`, `points.tcl`, `corners.txt`, one hand-written deck per cell `<cell>.sp`, the Liberty reader `read_liberty.py` and its pinned `requirements.txt` |
| `d4_patches.tcl` | writes the deliberate test bugs `tests/patches/d4_*.patch` |
| `kit/` | the comparison with the kit's cells: `kit.tcl` (driver: registration with the characterizer, report, check), `kit.mk` (make rules, included from `char.mk`; its kit-cell extraction rule is the FO4 bench's too); the report is `char/kit_compare.md` |
| `fo4/` | the FO4 bench: `fo4.tcl` (driver, report, check), `fo4.sp` (the hand-written deck template), `fo4.mk` (make rules, included from `char.mk`), `report.md` (committed figures); the §5.6 what-if `whatif.tcl` and its report `whatif.md` |

## Methods

- **Input waveform.** The table's input transition is a 20%–80% time.  Each
  input edge is a real gate edge rescaled in time: per corner, a 0.1224745 ns
  linear ramp drives two gad_inv_x1 in a chain, the second loaded by
  0.02305614 pF; that output edge's first-crossing times at 31 levels
  (0.1% … 99.9%) are the shape.  For an index S the PWL source takes those
  points with time scaled by S/(t80−t20), so it passes through 20% and 80%
  exactly; the end points are set to the rails.  The sweep measures each
  input's 20%–80% again and fails if it is off by more than 0.1%.
- **Runs.** Each cell and corner is characterized in independent ngspice
  runs, one thread each (`characterize.tcl parts CELL` names them): `leak`
  (the operating points, below); for an input with one arc (one output,
  one state: gad_inv_x1's A) one run `PIN` holding all its 25 copies, as
  the single sweep of before (its deck is that sweep's without the
  operating-point copies, and its tables came out the same); for an input
  with more than one arc, one run per input transition, `PIN_sI` (that
  pin's copies at the I-th transition index, every output, state and
  load, in one transient).  `make CELL=x lib` (and
  every rule that needs `build/char/x/CORNER.data`) makes them as separate
  targets, `characterize.tcl part CELL CORNER OUTDIR SHAPE PART` →
  `work_CORNER/sweep_CORNER_PART.res`, so they run side by side within
  make's `-j`; `characterize.tcl CELL CORNER OUTDIR SHAPE -parts` then
  reads them, and fails unless each holds the very deck it would write now
  and the netlist's present text (a stale or foreign run).  Without
  `-parts` it makes the runs itself, one after another.  No figure depends
  on the order in which runs finish.  Why one run per transition: a
  transient's time steps serve every copy in it, so copies whose edges
  differ in length multiply each other's steps; gad_ha_x1's 75 copies of
  one input in one transient took about 800 s of CPU at tt (1077 s on two
  shared cores), its 15 copies of one transition about 50 s.  The figures
  depend at the 1% level on the time steps that the other copies of a run
  force (reltol 1e-4, trtol 0.5, steps of at most 50 ps): gad_inv_x1 split
  by transition moved its ss rise_transition at (0.2823108 ns, 0.0005 pF)
  by 1.0% and its tt fall_power at (1.5 ns, 0.0005 pF), a small difference
  of two energies, by 3.6%; gad_ha_x1 split by transition against one run
  per input moved A->COUT's tt rise_transition at (0.01 ns, 0.0005 pF) by
  1.4%.  So gad_inv_x1 keeps its single run, and a grouping, once chosen,
  stays: a rerun of the same runs gives the same figures.
- **Arcs and side-input states.** For each output and input, every
  side-input state (the other inputs' values) in which the input alone
  switches the output, from the declared function, and its sense: positive
  when the output follows the input.  Each such (output, state) gets its
  own copies; the other outputs are left open.  A half adder's A has three:
  COUT with B=1 (positive), SUM with B=0 (positive) and SUM with B=1
  (negative); a full adder's A has two states per sense for SUM and two
  (both positive) for COUT.  Per (input, output, sense) the tables are the
  **worst over that sense's states, entry by entry**, and the state that
  gave each entry is kept (`worst` in the `.data`; one line per arc and
  table in `build/char/<cell>/<corner>.worst.txt`, e.g.
  `gad_ha_x1 tt A->SUM internal_power rise_power: worst of 2 state(s) over
  25 points: !B at 0, B at 25`).  Worst is the greatest value, for every
  table type: `cell_rise`/`cell_fall` the latest delay (of two negative
  delays the one nearer zero); `rise_transition`/`fall_transition` the
  slowest edge; `rise_power`/`fall_power` the largest signed internal
  energy (of two negative energies the one nearer zero: the tool adds
  0.5·C·V² to it, and the largest total is the worst); pin capacitance the
  largest.  Equal values: the first state in truth-table order.  In the
  Liberty a non-unate input has two `timing ()` groups with the same
  `related_pin`, `positive_unate` first, then `negative_unate`, without
  `when`, as the kit's sky130_fd_sc_hd ha_1 and fa_1 have them; each
  output has one `internal_power ()` group per related pin, worst over the
  states of both senses.  Each output's internal energy is the whole
  cell's supply energy over the edge less 0.5·C·V² of its own load; when
  one input edge switches two outputs (a half adder's A with B=1 switches
  COUT and SUM), each output's table holds the whole cell's energy, so a
  tool that adds both counts the shared part twice.
- **Delay, transition.** 50%–50%; output 20%–80%, unscaled.  All 25
  (transition, load) points of an (input, output, state) run as 25 copies
  of the cell in the input's transient.
  A delay may come out negative, and that is physical: with a slow input
  and a light load the strong pull-down (or pull-up) switches the output
  while the input is still short of 50%.  The committed tt Liberty's
  cell_fall at 1.5 ns input transition is negative at the two least loads
  (−0.04957884 ns at 0.0005 pF, −0.009128274 ns at 0.003395301 pF, in
  `lib/gaddra__tt_025C_1v80.lib` as `make lib-update` wrote it on the
  tree of commit ff348e2, after the pfet was resized).  The
  independent bench, whose input edge there comes from a real driver,
  checks the sign at (1.5 ns, 0.0005 pF) and gives a negative delay too
  (its figure is in `build/char/indep/gad_inv_x1.txt` after
  `make signoff-char`); facts measured on this machine say a linear-ramp
  bench also gives a negative value there.
- **Internal energy** (`rise_power`, `fall_power`, pJ): energy from VVDD and
  VDD over the edge's window less 0.5·C·V² of the load (the kit's split: the
  tool adds 0.5·C·V² per edge), so a falling edge can be negative.
- **Pin capacitance.** Charge into the input over its whole rising edge, and
  over its falling edge, over V, at the §7.6 point, per copy of the pin;
  per copy the mean of the two; the Liberty value is the worst (largest)
  over the pin's copies, and the `.data` names the copy (output and state)
  and keeps its rising- and falling-edge figures.  The two edges' charges
  need not agree in a cell with a series stack: where a side input cuts
  the stack's inner node off (the stand-in half adder's A with B=0, 2%),
  that node keeps the charge one edge left on it, so the cell does not end
  where it began (the kit's ha_1 Liberty gives A a rise_capacitance 5%
  above its fall_capacitance).  Instead, that each window holds its whole
  edge is checked on every copy: the charge into the input over the
  window's last 5 ns must be under 1% of the edge's.  (A current read at
  one time point does not do: in a run whose copies switch together the
  time steps are long once the edges are over, and the trapezoidal rule
  makes a settled gate's current ring about zero: 12.7 nA at the window's
  end of gad_inv_x1's fastest copy at tt, in a run of its five copies of
  one input transition tried during this work.)
- **Leakage.** Operating point of one copy per input vector at gmin
  1e-18 S (at ngspice's default, 1e-12 S per junction, the A=0 leakage of
  gad_inv_x1 at tt comes out about 3.6 times larger), again at 1e-20 S
  (must agree within 1%), Kirchhoff's law over the cell's sources within 1%.
  In a run of their own (`leak`), with reltol 1e-5: with dozens of timing
  copies in the circuit, or at reltol 1e-6, ngspice's gmin and source
  stepping do not converge on a cell with series stacks, and its fallback
  (a transient operating point) gave nA of the wrong sign; a log line
  "stepping failed" fails the run.  Power = V × current from VVDD and VDD.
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
- **Independent bench** (`indep/`, §7.7, §9.4).  `run.tcl CELL CORNER OUTDIR`
  simulates, `compare.tcl` judges the committed Liberty files against it.
  A cell's bench is one hand-written deck, `indep/<cell>.sp`, and nothing
  else: SPICE for its static figures, and `*@` lines that say what it
  measures (`*@ ports`, `*@ points`, `*@ arc REL OUT SENSE PIN=0|1 ...`,
  `*@ cap`, `*@ state`, `*@ rail`; the format is in `run.tcl`'s header).
  `run.tcl` writes and runs the timing copies of each `*@ arc` line;
  `compare.tcl` judges every declared arc, state, pin and rail against the
  Liberty's cell of that name.  Neither names a cell; the cells benched are
  those of `cells.tcl` (the Makefile), and a cell without a deck cannot be
  benched (make stops on the missing `indep/<cell>.sp`).
  What it has of its own and what it shares with the characterizer:

  | | characterizer | independent bench |
  |---|---|---|
  | code | `common.tcl`, `characterize.tcl`, `liberty.tcl`, `libparse.tcl`, `corners.tcl`, `cells.tcl` | only the files in `indep/`; it loads none of the others |
  | reading the Liberty | `libparse.tcl` (also used by `libcheck.tcl`, `verilog.tcl`) | `indep/read_liberty.py` on the PyPI package liberty-parser (another author), pinned in `indep/requirements.txt`, installed into `build/pyenv` by `make setup` (`signoff/setup.sh pyenv`, also made before any bench verdict); each table's axes from its template's `variable_1`/`variable_2` |
  | corners | `corners.tcl` | `indep/corners.txt`, written from §6; a test compares it with the §6 table in `tests/cases/char_corners_expected.txt` |
  | input edge | a gad_inv_x1 edge at 0.02305614 pF, rescaled in time | at 0.01 ns an ideal linear ramp (no gad_inv_x1 driver makes a rising edge that fast); at every other index a real driver, one gad_inv_x1 (three in parallel for a rising edge under 0.08 ns) loaded by a capacitor that the bench's own runs set, by the secant rule, until the cell's input has the index's 20%–80% time within 0.2% (`compare.tcl` wants 1%) |
  | energy | supply charge × V over a 15 ns window, less 0.5·C·V² of the load's value | ∫v·i of the cell's VVDD and VDD over 0.3–6.3 ns, less the energy its load capacitor took or gave back over that edge, itself measured as ∫v·i (for a linear load swinging rail to rail that is 0.5·C·V², the convention the Liberty's header states: switching energy 0.5·C·V² per edge is not in the tables) |
  | pin capacitance | charge into the pin over a gate-shaped edge / V, mean of rise and fall, worst over the pin's copies | a 1 ps step through 6 kΩ into the pin, one copy per level of the other inputs that the deck gives (gad_ha_x1: the other input at 0 and at 1): ∫(v_source − v_pin)dt / (R·V) on the rising and the falling step, their mean; the worst (greatest) copy; voltages only |
  | leakage | one operating point per state at gmin 1e-18 S (and 1e-20 S) | gad_inv_x1: a power-up transient from 0 V with no operating point (uic), supplies ramped in 1 ns, the supply current averaged over 2–3 µs and 3–4 µs (within 1% of each other: settled), gmin 1e-20 S.  gad_ha_x1: the operating point at gmin 1e-18 and 1e-20 S (within 1%), the characterizer's route: a power-up transient does not settle the internal nodes of series stacks (see its deck) |
  | timing sense, function | operating points | the outputs of the leakage copies, each arc's sense from the two states with its related pin at 0 and at 1 and its other inputs at the arc's levels |
  | non-unate arcs | worst over the side-input states (reported) | one `*@ arc` per timing group, told apart in the Liberty by `timing_sense`; an internal_power group (related pin, output, when) against the worst (greatest) energy over the arcs under it |

  Shared, necessarily: the extracted netlist `build/CELL/CELL.pex.spice`,
  the kit's model library (`sky130.lib.spice` at the corner's section),
  ngspice, the §7.2 thresholds (read from the Liberty and checked equal to
  the bench's), the Liberty's energy convention above, and the physics: a
  figure that is a state function (the total charge of a full swing, the
  settled leakage) comes out the same by either route.  The test "the
  bench's deck shares no code" runs `run.tcl` and `compare.tcl` under
  strace, lists every file they and the programs they start (ngspice,
  python) open (`build/char/tests/bench_files.txt`), and fails on any
  project file other than `indep/`'s own, the extracted netlist, the
  Liberty under test, the reader's venv `build/pyenv` and the bench's own
  work folder; a planted compare.tcl that loads `libparse.tcl`
  (`tests/patches/indep_reads_libparse.patch`) fails it.

  Points (`indep/points.tcl`; row = input transition, column = load, from
  0): P (2,2) and Q (1,1) on the diagonal, M1 (0,4) least transition with
  greatest load and its mirror M2 (4,0), N1 (1,3) and its mirror N2 (3,1).
  Each deck's `*@ points` line names the points of its tables
  (gad_inv_x1: all six; gad_ha_x1: P, M1, M2, N1, N2).
  Every table (cell_rise, cell_fall, rise/fall_transition, rise/fall_power)
  is judged at those points at each corner, so a table written with rows
  and columns exchanged fails off the diagonal
  (`tests/patches/liberty_writer_transposed.patch`); `compare.tcl` checks
  from the Liberty's own indices that each table has three or more points
  and a mirror pair.  Bounds, as §9.4 gives them: cell_rise, cell_fall 5% or
  2 ps, whichever is larger, and the same sign; transitions 10% or 2 ps;
  energies, pin capacitance, leakage per state and `cell_leakage_power`
  (against the mean of the states) 10%; timing sense and function equal.

  Input-edge shape: the bench's edges and the characterizer's have the
  same 20%–80% time but not the same shape, and facts measured on this
  machine say that two right benches with such edges can differ by several
  percent in output transition, and in delay at heavy loads with slow
  inputs.  The bounds stay as §9.4 gives them.  Where a figure misses them
  for that reason it is a listed miss (`indep::misses` in `points.tcl`):
  `compare.tcl` judges and prints it and names it in its verdict instead
  of failing, `tests/test_char.tcl` holds it as a gadtest::miss, and
  UNMET.md lists it.  Listed now, both at M2 (1.5 ns, 0.0005 pF) at tt,
  where the output switches while the input is still below 50%: cell_fall,
  which there is the time between the input's switching level and its 50%
  level and so follows the shape of the edge below 50% rather than its
  20%–80% time (negative in both benches); and fall_power, the supply
  energy less 0.5·C·V² of a 0.5 fF load, a difference of two nearly equal
  energies, whose short-circuit part follows the edge's shape.  The sign
  of the delay is still judged there.

## Cell facts and supply ports: the hook for other cells

The characterizer and the §9.3 bench read a cell only through
`char::cellinfo` (`cells.tcl`: kind, inputs, outputs, functions),
`char::cdl_ports` (port order), `char::pex_netlist` (the extracted netlist)
and `char::area`, and connect each port that is not a signal through
`char::supply PORT`, which maps it to a bench rail: `vvdd` (the supply
whose energy and leakage are measured), `vdd` (the n-well bias, measured
with it) or `vgnd`.  Gaddra: VVDD→vvdd, VDD→vdd, VGND→vgnd.  The kit's
sky130_fd_sc_hd cells: VPWR→vvdd (the pull-up supply), VPB→vdd (n-well),
VGND→vgnd, VNB→vgnd (the p-substrate, which Gaddra ties to VGND through the
guard ring).  Any other port name fails.  A cell that is not in
`cells.tcl` is made known to one process by

    char::register NAME logic INPUTS OUTPUTS FUNCTIONS NETLIST AREA

(in `common.tcl`): its ports are read from NETLIST's `.subckt NAME` line,
its netlist is NETLIST, its area AREA (um²); then `char::cellinfo`,
`char::cdl_ports`, `char::pex_netlist` and `char::area` answer for it and
`characterize NAME CORNER DIR SHAPE` (after sourcing `characterize.tcl`)
characterizes it with no other change.  Registering a name of
`cells.tcl`, a port with no rail, a pin not in the netlist, a missing
netlist or an area that is not positive fails.  The registration lives
in one process, so `characterize.tcl part` from the command line does not
see it; a driver that registers the cell can run its parts side by side
itself: one process per part, each registering the cell and calling
`sweep_part NAME CORNER WORKDIR SHAPEDICT PART` (parts: `sweep_parts
NAME`), then `characterize NAME CORNER WORKDIR SHAPEFILE 1` reads them.
tests/test_char.tcl
registers gad_inv_x1's netlist behind the kit's port names and order and
gets gad_inv_x1's figures back.

## FO4 bench beside the kit's inverter (`fo4/`, §7.1)

gad_inv_x1 and the kit's `sky130_fd_sc_hd__inv_1` on one bench with one set
of models (§7.1), each on its own Magic extraction with R and C by the same
commands: `signoff/extract.tcl` in pex mode.  Magic reads the kit's cell
where the kit keeps it (`addpath $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag`,
`load sky130_fd_sc_hd__inv_1`, which is what `extract.tcl` does for a `.mag`
path), by the rule of `kit/kit.mk`; the extraction output goes to
`build/kit/sky130_fd_sc_hd__inv_1/` only, and no kit file is in the
repository.  `fo4.tcl` reads Magic's log line "Cell ... read from path ..."
(`kit::check_source`, `kit/kit.tcl`) and fails unless the kit's cell came
from that kit folder and gad_inv_x1 from `build/gad_inv_x1`.

- **Topology** (`fo4.sp`, 53 copies of one cell).  A chain of four inverters
  X1–X4 driven by an ideal ramp (0 to 100% in 50 ps); X3 is the stage
  under test, so its input edge is shaped by two FO4 stages.  Every chain
  inverter and every side load drives exactly four copies: X1, X2 and X3
  each drive the next chain inverter and three side loads; a side load
  drives four leaves; X4 drives four leaves; leaves have open outputs.  So
  each of X3's four loads itself drives four copies.
- **Conditions.** tt section of `sky130.lib.spice`, 25 C, 1.8 V, one
  ngspice thread (`char::ngspice`), reltol 1e-4, steps of at most 2 ps.
  gad_inv_x1's VVDD and VDD are tied to the one supply (no header yet);
  the kit cell's VPWR and VPB to it, VGND and VNB to ground.
- **Figures.** fall and rise: X3's delay from 50% of its input to 50% of its
  output; their mean; the charge drawn from the supply over one full input
  cycle by all 53 copies, and its ratio to the kit's; input capacitance:
  the charge into X4's input over its rising and over its falling edge
  (Miller charge included, X4 loaded by four), over V, mean of the two.
  Checks: each chain node and a leaf within 1% of V of its rail at each
  window's end; the rising- and falling-edge input charges within 1%.
- **Figures of the committed report** (`char/fo4/report.md`, written by
  `make -j2 fo4-update` on the tree of commit 445acf1 and committed in
  cf17b3e; gad_inv_x1 with its pfet of 2 x 1.595 um; rewritten with the
  same figures on the tree of commit 2bb9bd4, when the kit cell's
  extraction moved to `build/kit/`):

  | inverter | fall (ps) | rise (ps) | mean (ps) | supply charge per cycle | input capacitance (fF) |
  |---|---|---|---|---|---|
  | gad_inv_x1 | 83.40 | 130.03 | 106.72 | 1077.1 fC, 2.48 times inv_1's | 7.59 |
  | sky130_fd_sc_hd__inv_1 | 91.79 | 137.88 | 114.83 | 433.8 fC | 2.61 |

  Before the resize (pfet of 2 x 1.26 um; the same bench, `make -j2
  fo4-update` on the tree of commit 5845ca0) gad_inv_x1 gave 82.15 / 134.85
  / 108.50 ps, 962.2 fC (2.22 times inv_1's) and 6.73 fF.  Issue 6 quotes
  86/138 ps and 99/143 ps (2.1 times the charge) from another FO4 bench
  whose topology and input edge are not recorded; the table above is this
  bench's.
- **Gate.** `tests/test_fo4.tcl` reruns `make fo4` (the kit cell's
  extraction and both transients from scratch, about half a minute on
  two cores) and fails unless each figure is within 1% of the committed
  report; it also tries the check on reports with one figure just past and
  just inside 1% (each side), on garbled reports, on a kit cell read from
  anywhere else, and checks that no tracked file is named like a kit file
  or equals one of the kit inverter's files.  After a change of
  gad_inv_x1, `make fo4-update` rewrites the report in one command.
- **Cross-checks against other benches** (tests/test_fo4.tcl,
  tests/test_sizing.tcl).  gad_inv_x1's FO4 fall and rise must lie within
  15% of the tt Liberty's cell_fall and cell_rise, interpolated at a load
  of four pin-A capacitances and at the slew that the Liberty's transition
  tables give for a chain of such stages (`tclsh tests/run.tcl
  tests/test_fo4.tcl` on the tree committed as 4d6df5d:
  93.1 / 138.4 ps from the Liberty against 83.40 / 130.03 ps on the bench;
  the Liberty's load is a fixed capacitor, the bench's a real gate).  Its
  input capacitance on the FO4 bench, on the sizing chain and in the tt
  Liberty must agree within 5% of their mean.  Each check has planted
  cases just past and just inside its limit, and a swapped or doubled
  figure that must fail.

## Which W of the ELT the characterization simulates (§5.6)

Every figure of `char/` (the Liberty, the §9.3 bench, the independent bench
and the FO4 bench) runs on the Magic-extracted netlist, so it simulates
**Magic's W** of each ELT: the mean of the ring's inner and outer
perimeters less half the exit arm's width, which the hand CDL also carries
and LVS compares.  For gad_inv_x1 (inner opening 0.30 um, L 0.15 um, arm
0.15 um) that is 1.725 um (`elt::magic_w square 0.30 0.15 0.15`).  The
ELT procedure, which follows the field solve, gives a smaller W for the
same ring (`elt::square_w 0.30 0.15 0.15`, 1.5319 um with the constants of
`elt/elt.tcl` at the run below, 11.2% less).

The delay change that the procedure's W makes was run once, as a what-if:
`make fo4-whatif` copies the extracted netlist to
`build/fo4/whatif/gad_inv_x1.whatif.spice` with only the ELT's `w` set to
`elt::square_w` of the drawn ring's figures (the copy is labelled a what-if
and is never fed to LVS or to the Liberty; junction areas, perimeters and
parasitics stay as extracted), then runs the FO4 bench with every copy at
that W and the tt characterization sweep of `characterize.tcl` (same input
shape) on it.  Its figures, from `char/fo4/whatif.md`, written by
`make -j2 fo4-whatif-update` on the tree of commit 445acf1 (gad_inv_x1 with
its pfet of 2 x 1.595 um; elt/elt.tcl as on main at that commit) and
committed in cf17b3e:

| figure | Magic's W (1.725 um) | procedure's W (1.5319 um) | change |
|---|---|---|---|
| tt cell_fall at the §7.6 point (ns) | 0.02887 | 0.03077 | +6.6% |
| tt cell_rise at the §7.6 point (ns) | 0.05110 | 0.05068 | -0.8% |
| tt pin A capacitance (pF) | 0.007587 | 0.007293 | -3.9% |
| FO4 fall (ps) | 83.40 | 85.98 | +3.1% |
| FO4 rise (ps) | 130.03 | 129.00 | -0.8% |
| FO4 mean of rise and fall (ps) | 106.72 | 107.49 | +0.7% |

At the fixed §7.6 load the weaker pull-down of the smaller W slows the fall
by 6.6%; the rise changes by less than 1%.  In the FO4 chain every copy's
input capacitance falls with W as well (7.59 to 7.29 fF on that bench), and
there the fall slows by 3.1% and the rise speeds up by 0.8%.  The device models are binned by W and L, so a change of
W also moves the model's bin parameters.  Which W the silicon follows is
not known from these runs: no silicon result is claimed.  The what-if is
not rerun by CI; after a change of gad_inv_x1 or of the procedure's
constants, `make fo4-whatif-update` rewrites `char/fo4/whatif.md` (about a
minute on two cores).

## The comparison with the kit's cells (`kit/`, §7.1)

Each Gaddra cell beside its `sky130_fd_sc_hd` cell: gad_inv_x1 / inv_1,
gad_ha_x1 / ha_1, gad_fa_x1 / fa_1 (`kit::pairs` in `kit/kit.tcl`), in the
committed report `char/kit_compare.md`.

- **Extraction.** Each kit cell is read by Magic where the kit keeps it
  (`addpath $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag`, `load`) and
  extracted by `signoff/extract.tcl` in pex mode (R and C), the project
  cells' own commands, into `build/kit/<cell>/` only (the rule in
  `kit/kit.mk`, which the FO4 bench uses for inv_1 too).  The report fails
  unless Magic's log says the cell was read from that folder and the
  extracted subckt line holds the cell's pins and VPWR, VPB, VGND, VNB.
- **Bench.** The project's characterizer, `characterize.tcl`, unchanged:
  the same input-edge shape, table indices, loads, thresholds and corners
  (tt, ss) as the Liberty's, its runs (the operating points, then one per
  input) side by side as `char.mk` runs the Gaddra cells'.  `kit.tcl`
  registers each kit cell in each of its processes with `char::register`
  (inputs, outputs, function from `kit::cells`, which the characterizer
  checks against the operating points; the extraction; the area of the
  kit's own `.mag` by `char::mag_area`), so that `char::cellinfo`,
  `char::cdl_ports` (the extracted subckt line's ports), `char::pex_netlist`
  and `char::area` answer for it, and `char::supply` connects VPWR to the
  bench's VVDD source, VPB to its VDD source, VGND and VNB to ground:
  energy and leakage count both supplies for both libraries.  Gaddra cells
  keep their own data, `build/char/<cell>/<corner>.data`, which the
  Liberty is written from.
- **Figures**, at tt and ss, Gaddra / kit with their ratio: area; per
  timing group (input, output, sense) and output edge, the delay, the
  output transition and the internal energy at the §7.6 point and the
  greatest over the 5×5 table (and where it lies), with the side inputs'
  state that sensitizes the group; leakage per input state and the mean;
  input capacitance per pin.  Rows come from each cell's function, so a
  cell that waits has its rows with `waits` in them.  A last table sets
  the kit cells' area and worst delay (the greatest over groups and edges
  at 0.1224745 ns and 5 fF, linear in load between the two load indices
  around it) beside issue 7's reference figures, which come from another
  bench (C only extraction, a linear ramp) and the report says so.
- **Waiting.** `kit::waiting` lists each kit cell not characterized yet
  and why; `kit::planned` each Gaddra cell not in `cells.tcl` yet.  Now:
  fa_1 waits, because the characterizer's operating points on its
  extraction fail its 1% Kirchhoff check at tt in three of the states with
  A = 1 (A&B&!CIN, A&!B&CIN, A&!B&!CIN: the sources sum to 1.2% to 1.4% of
  the largest source current, at gmin 1e-18 S and 1e-20 S alike; ss
  passes); gad_fa_x1 waits for its drawing.
- **Run time.** On two cores (`taskset -c 0,1`, `make -j2`), with the
  characterizer of main at commit 73cd3b1 (KLU for the transients): `make
  kit-compare-update` from scratch on the tree of commit f954394 took
  9 min 57 s, gad_ha_x1's own characterization (the Liberty's data too)
  included; `tests/test_kit.tcl`'s rerun of the kit cells (inv_1, ha_1 at
  tt and ss, the Gaddra cells' data kept) took 181 s and 338 s in two
  runs (the machine shared), and the whole file with `tests/test_fo4.tcl`
  4 min 27 s and 7 min 15 s.  fa_1 would add its runs: three
  inputs of six timing groups each (150 copies of a larger cell) per
  corner.
- **Gate.** `tests/test_kit.tcl` reruns `make kit-compare` from scratch
  (the kit cells' extraction and characterization) and fails unless every
  figure is within 1% of the committed report and every row and section
  is in both; it tries the check with one figure just past and just inside
  1% on each side, with a row, a section or a pair gone, and on garbled,
  empty and binary reports.  It compares the report's inverter delays at
  the §7.6 point (within 15%) and leakage per state (within 10%) at tt and
  ss with a hand-written deck, `tests/cases/kit_check.sp` (one copy driven
  by a linear ramp of the same 20%–80% time; two copies at their
  operating point), and tries that comparison with a doubled, halved,
  swapped and just-past figure.  After a change of a cell, `make
  kit-compare-update` rewrites the report.
