# sizing/ — logical effort for SKY130 ELTs

Gaddra specification §4.2: pull-up/pull-down ratios and output-buffer sizes
from logical effort, recomputed for SKY130 with the project's own measured
ELT and pfet_01v8_hvt drive.  The computation is `sizing/sizing.tcl`; its
result is the committed `sizing/report.md`, which names the run that made
it (command and commit).

No radiation or silicon results are claimed: total-dose behaviour was not
simulated, and nothing here has been fabricated.

| make target | what it does |
|---|---|
| `make sizing` | reruns the whole measurement into `build/sizing/report.md` and compares every figure with `sizing/report.md` within 1% (`sz::tol` in `lib.tcl`): `build/sizing/check.txt`, the verdict line `sizing<TAB>report<TAB>pass\|fail<TAB>reason`, then the §1.3 statement; a missing report cannot run (exit 2), a missing section, a figure on one side only, a figure that does not read as a number or one past 1% fails |
| `make sizing-update` | reruns it and writes `sizing/report.md` (then commit it) |

`tests/test_sizing.tcl` runs `make sizing` and tests the comparer on
copies of the committed report changed in one place (each figure tested
just past and just inside 1%, up and down; a section removed; a figure
garbled, missing or repeated) and each least or greatest choice of
`lib.tcl` on unequal inputs in both orders, also on a copy patched to
choose the greatest (`tests/patches/sizing_least_is_greatest.patch`).

The run takes about 45 s on this machine: Magic draws and extracts 24
devices, then three ngspice decks run, two at a time, each on one thread
(`GAD_SIZING_JOBS`).

## Files

| file | role |
|---|---|
| `plan.tcl` | what is drawn and simulated: the ELT (gad_inv_x1's: opening 0.30 um, L 0.15 um, arm 0.15 um), the pfet finger counts of the P/N sweep and its two refinements, the reference inverter, fanouts, load capacitors |
| `devices.tcl` | Magic Tcl: paints the test devices with `cells/draw.tcl`'s procedures (`draw::rect`, `draw::cut`, `draw::elt_square`, `draw::contacts_v/h`, `draw::li_pad`, `draw::pin`); nothing was added to `draw.tcl` |
| `sizing.tcl` | the driver: draws (Magic), extracts each device with `signoff/extract.tcl` in pex mode (R and C, as the cells), writes the decks into `build/sizing/decks/`, runs ngspice, computes the figures, writes the report; `check` compares two reports |
| `lib.tcl` | the plain computations (least-squares line, least-delay parabola, zero crossing, stage count, report reader and comparer), tested in `tests/test_sizing.tcl` |
| `report.tcl` | writes `report.md` |
| `sizing.mk` | the make targets, included by the top Makefile |

## What was simulated

All at tt, 25 C, 1.80 V, with the kit's combined models
(`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`), ngspice 45 with
one thread per run, on netlists that Magic extracted with R and C.

- **Devices.**  One square ELT nfet (as gad_inv_x1 draws it: ring by
  `draw::elt_square`, exit arm up the left side to a poly pad, source
  contacts on the left, right and bottom strips) inside a p+ guard ring
  contacted along its bottom strip; one rectangular nfet of the same Magic
  W and L, also in a guard ring, for the gate-capacitance comparison only
  (a test structure, not a library device); pfet_01v8_hvt of 1 to 14
  fingers of 1.26 um (`plan::sweep_finger`, the finger gad_inv_x1 drew
  before its resize to 2 x 1.595 um), of 2 fingers of 1.05 to
  2.52 um and of 4 fingers of 0.84 to 1.365 um, each in an n-well with an
  n+ tap and a p+ substrate tap beside the well; 2- and 3-high ELT stacks, drawn
  as separate rings (each ELT its own island, the outer source of one
  linked on li1 to the inner drain of the next) and as nested concentric
  rings (0.30 um of uncontacted diffusion between rings).  Ports are li1
  labels; the decks wire the devices together, so the composed inverters
  and gates have no wiring between the devices (gad_inv_x1 itself, with
  its wiring, is measured beside them on the same bench).
- **Drive.**  Effective resistance from the 50% time of one device
  switching two load capacitors (20 and 60 fF) after an ideal gate step;
  the difference removes the device's own capacitance.  Given per unit
  W/L, with Magic's W and with the W of the ELT procedure (`elt::square_w`
  of `elt/elt.tcl`, as it stands at the report's commit).  Also I_on at
  |VGS| = |VDS| = 1.80 V.
- **Capacitance.**  Gate and drain charge over a 0.2 ns ramp, the other
  terminals at rest; the inverter's output charge with both devices off.
- **Delay.**  A chain: ideal 50 ps ramp, a driver inverter, the gate under
  test, h loads of the reference inverter, each load's output carrying h
  times the load's static gate capacitance (in place of the next stage's
  inverters, to keep the run short).  Delays 50%–50%.  tau and p_inv from
  a least-squares line of the mean delay over h = 1, 2, 4; logical effort
  of a stack input from the slope of its delay against its electrical
  effort, over tau.
- **P/N.**  The same fanout-4 chain for each pfet; the least mean delay
  from a parabola through the least point and its neighbours, equal rise
  and fall from the zero crossing of rise minus fall.  The sweep of
  1.26 um fingers (1 to 14) gives the shape and equal rise and fall; two
  refinements of one even finger count each (2 and 4 fingers, every drain
  column shared by two fingers) give the least mean delay: gad_inv_x1's
  two fingers give the P/N for least mean delay, and the best that fits
  the cell's height (fingers of at most 1.595 um, `plan::fit_finger`) is
  taken over both.  gad_inv_x1 itself (2 x 1.595 um,
  `plan::cell_pfet_finger`; the run fails unless the cell's extraction
  has two pfets of that W) is measured on the same bench.
- **Output stages.**  Computed from the measured tau and p_inv, not drawn;
  one three-stage chain of parallel reference inverters into the greatest
  §7.4 load is simulated to check the estimate (the report gives both).

## What was not simulated

- Total-dose or any radiation effect; corners other than tt; temperature
  and supply variation; mismatch; noise.
- The adder and compressor cells themselves (gad_ha_x1, gad_fa_x1,
  gad_cmp42_x1 are not drawn yet): their output stages are sized from the
  inverter figures, and the internal gate's own logical effort is not in
  the chain.
- The nested rings' inner gates have no exit arm (a gate inside another
  ring cannot leave through that ring's poly); a drawn cell would need its
  gate brought out through a hole in the middle diffusion, which adds
  capacitance and area not measured here.
- Wiring between the devices of the composed inverters and gates (the
  cell's own wiring is in the gad_inv_x1 figures only).
- A full fanout-of-four chain in which each load drives four real
  inverters: the loads here carry a capacitor instead, so the delays here
  differ from such a chain's (see char/ and the FO4 bench for those).
- DRC of the test devices: they are measurement structures, not cells, and
  no DRC was run on them.

## The ELT's W

Magic extracts the ring's W as its mean perimeter less the exit arm's share
(1.725 um for gad_inv_x1's ring), and the extracted netlist that every
simulation here runs carries that W into the device model.  The
procedure's W is whatever `elt::square_w` gives at the report's commit (the
report gives that W and the Kc it used).  The
devices and the simulations do not depend on it: the rows marked "the
procedure's W" (drive per W/L, gate capacitance per W, P/N over the
procedure's W) divide the same simulated figures by the procedure's W or
W/L, and change with it; no device of the procedure's W was simulated.
`make sizing-update` must be rerun when `elt/elt.tcl` changes.
