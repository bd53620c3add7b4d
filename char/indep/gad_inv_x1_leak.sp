* Independent bench for gad_inv_x1: leakage per input state, timing sense
* and function from a power-up transient (Gaddra specification §7.5, §7.7,
* §9.4).  A hand-written deck, not generated; run by char/indep/run.tcl, which writes beside
* it models.inc and corner.inc (see gad_inv_x1_cap.sp).
*
* Method: no operating point.  The transient starts with every node at
* 0 V (uic); each copy's supplies ramp to VDD in 1 ns, with its input A
* held at 0 V (copy 0) or ramped with them to VDD (copy 1), and the run
* goes on to 4 us.  The leakage is the mean current each supply gives over
* 2-3 us and again over 3-4 us (char/indep/compare.tcl wants the
* two within 1%: settled).  The junction conductance ngspice adds (gmin)
* is set to 1e-20 S, far below the picoampere currents measured, and the
* current tolerance to 1e-18 A.  The characterizer instead solves one
* operating point per state.
.include models.inc
.include corner.inc
.csparam vsup = {supply}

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
option gmin=1e-20 abstol=1e-18 reltol=1e-6
tran 10p 4u 0 5n uic
meas tran l0_vvdd_a AVG i(VVDD0) FROM=2u TO=3u
meas tran l0_vvdd_b AVG i(VVDD0) FROM=3u TO=4u
meas tran l0_vdd_a  AVG i(VDD0)  FROM=2u TO=3u
meas tran l0_vdd_b  AVG i(VDD0)  FROM=3u TO=4u
meas tran l0_vgnd_b AVG i(VGND0) FROM=3u TO=4u
meas tran l0_va_b   AVG i(VA0)   FROM=3u TO=4u
meas tran l0_y      FIND v(y0) AT=4u
meas tran l1_vvdd_a AVG i(VVDD1) FROM=2u TO=3u
meas tran l1_vvdd_b AVG i(VVDD1) FROM=3u TO=4u
meas tran l1_vdd_a  AVG i(VDD1)  FROM=2u TO=3u
meas tran l1_vdd_b  AVG i(VDD1)  FROM=3u TO=4u
meas tran l1_vgnd_b AVG i(VGND1) FROM=3u TO=4u
meas tran l1_va_b   AVG i(VA1)   FROM=3u TO=4u
meas tran l1_y      FIND v(y1) AT=4u
quit
.endc
.end
