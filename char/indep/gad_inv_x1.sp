* Independent bench for gad_inv_x1 (Gaddra specification §7.5, §7.7, §9.4):
* the cell's one bench deck.  Hand-written, not generated; run by
* char/indep/run.tcl, which writes beside it models.inc (the kit's model
* library at the corner's section) and corner.inc (.temp, the parameter
* "supply", the .include of build/gad_inv_x1/gad_inv_x1.pex.spice), and
* which runs the timing copies that the "*@ arc" line asks for (run.tcl's
* header: real gad_inv_x1 driver edges, a linear ramp at 0.01 ns).
*
*@ ports A Y VGND VVDD VDD
*@ points P Q M1 M2 N1 N2
*@ arc A Y negative_unate
*@ cap A
*@ state l0 A=0
*@ state l1 A=1
*
* 1. Input capacitance of pin A through a known series resistor.  A 1 ps
* step of VDD, then back to 0 V, drives pin A through a 6 kOhm resistor
* (with the committed tt Liberty's 0.006466778 pF, a time constant of 39 ps
* and a 20%-80% time of 54 ps, near the §7.6 point's 0.0531329 ns; the deck
* measures the pin's own); the cell's Y is loaded by 0.003395301 pF (the
* §7.6 point) and has its own supplies.  The voltage area between the
* source and the pin, integrated over each edge until it has settled
* (5 ns), is R times the charge the pin took, so
*   C = area / (R * VDD)
* on the rising and on the falling step; char/indep/compare.tcl compares
* their mean with the Liberty's capacitance.  Only node voltages are
* measured.  The characterizer instead integrates the current into the pin
* over a gate-shaped edge.
*
* 2. Leakage per input state, timing sense and function from a power-up
* transient, no operating point.  The transient starts with every node at
* 0 V (uic); each copy's supplies ramp to VDD in 1 ns, with its input A
* held at 0 V (copy l0) or ramped with them to VDD (copy l1), and the run
* goes on to 4 us.  The leakage is the mean current each supply gives over
* 2-3 us and again over 3-4 us (char/indep/compare.tcl wants the two within
* 1%: settled).  The junction conductance ngspice adds (gmin) is set to
* 1e-20 S, far below the picoampere currents measured, and the current
* tolerance to 1e-18 A.  The characterizer instead solves one operating
* point per state.
*
* The two are separate transients of this one deck, each with its own
* options; each copy has its own sources.
.include models.inc
.include corner.inc
.csparam vsup = {supply}
* tcap: the step's start, 1 ns in the capacitance transient, moved to
* 10 us (alterparam) before the leakage transient, so that the step and its
* time points lie beyond its end
.param tcap = 1n

* ---- 1. pin capacitance
VS s 0 PWL(0 0 {tcap} 0 {tcap+1p} {supply} {tcap+5n} {supply} {tcap+5.001n} 0)
RS s a 6k
VVDDC vvddc 0 {supply}
VDDC  vddc  0 {supply}
VGNDC vgndc 0 0
XC a yc vgndc vvddc vddc gad_inv_x1
CLC yc 0 0.003395301p

* ---- 2. leakage, one copy per input state
VVDD0 vvdd0 0 PWL(0 0 1n {supply})
VDD0  vdd0  0 PWL(0 0 1n {supply})
VGND0 vgnd0 0 0
VA0   a0    0 0
X0 a0 y0 vgnd0 vvdd0 vdd0 gad_inv_x1

VVDD1 vvdd1 0 PWL(0 0 1n {supply})
VDD1  vdd1  0 PWL(0 0 1n {supply})
VGND1 vgnd1 0 0
VA1   a1    0 PWL(0 0 1n {supply})
X1 a1 y1 vgnd1 vvdd1 vdd1 gad_inv_x1

.control
* ---- 1. pin capacitance
option gmin=1e-12 abstol=1e-12 reltol=1e-4 trtol=1
let lo = 0.2 * vsup
let hi = 0.8 * vsup
set lo = $&lo
set hi = $&hi
tran 0.1p 11n 0 2p
let u = v(s) - v(a)
meas tran cap_a_area_rise INTEG u FROM=0.9n TO=5.9n
meas tran cap_a_area_fall INTEG u FROM=5.9n TO=10.9n
meas tran cap_a_in_rise TRIG v(a) VAL=$lo RISE=1 TARG v(a) VAL=$hi RISE=1
meas tran cap_a_in_fall TRIG v(a) VAL=$hi FALL=1 TARG v(a) VAL=$lo FALL=1
meas tran cap_a_end1 FIND v(a) AT=5.9n
meas tran cap_a_end2 FIND v(a) AT=10.9n
let cap_r = 6000
print cap_r
* ---- 2. leakage
alterparam tcap = 10u
reset
option gmin=1e-20 abstol=1e-18 reltol=1e-6
tran 10p 4u 0 5n uic
meas tran l0_vvdd_a AVG i(VVDD0) FROM=2u TO=3u
meas tran l0_vvdd_b AVG i(VVDD0) FROM=3u TO=4u
meas tran l0_vdd_a  AVG i(VDD0)  FROM=2u TO=3u
meas tran l0_vdd_b  AVG i(VDD0)  FROM=3u TO=4u
meas tran l0_vgnd_b AVG i(VGND0) FROM=3u TO=4u
meas tran l0_vin_b  AVG i(VA0)   FROM=3u TO=4u
meas tran l0_y      FIND v(y0) AT=4u
meas tran l1_vvdd_a AVG i(VVDD1) FROM=2u TO=3u
meas tran l1_vvdd_b AVG i(VVDD1) FROM=3u TO=4u
meas tran l1_vdd_a  AVG i(VDD1)  FROM=2u TO=3u
meas tran l1_vdd_b  AVG i(VDD1)  FROM=3u TO=4u
meas tran l1_vgnd_b AVG i(VGND1) FROM=3u TO=4u
meas tran l1_vin_b  AVG i(VA1)   FROM=3u TO=4u
meas tran l1_y      FIND v(y1) AT=4u
quit
.endc
.end
