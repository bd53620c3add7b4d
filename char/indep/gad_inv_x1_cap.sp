* Independent bench for gad_inv_x1: input capacitance of pin A through a
* known series resistor (Gaddra specification §7.5, §7.7, §9.4).
* A hand-written deck, not generated; run by char/indep/run.tcl, which writes beside it models.inc
* (the kit's model library at the corner's section) and corner.inc (.temp,
* the parameter "supply", the .include of build/gad_inv_x1/gad_inv_x1.pex.spice).
*
* Method: a 1 ps step of VDD, then back to 0 V, drives pin A through a
* 6 kOhm resistor (with the committed tt Liberty's 0.006466778 pF, a time
* constant of 39 ps and a 20%-80% time of 54 ps, near the §7.6 point's
* 0.0531329 ns; the deck measures the pin's own); the cell's Y is loaded by
* 0.003395301 pF (the §7.6 point) and has its own supplies.  The voltage
* area between the source and the pin, integrated over each edge until it
* has settled (5 ns), is R times the charge the pin took, so
*   C = area / (R * VDD)
* on the rising and on the falling step; char/indep/compare.tcl compares
* their mean with the Liberty's capacitance.  Only node voltages are
* measured.  The characterizer instead integrates the current into the pin
* over a gate-shaped edge.
.include models.inc
.include corner.inc
.csparam vsup = {supply}

VS s 0 PWL(0 0 1n 0 1.001n {supply} 6n {supply} 6.001n 0)
RS s a 6k
VVDDC vvddc 0 {supply}
VDDC  vddc  0 {supply}
VGNDC vgndc 0 0
XC a yc vgndc vvddc vddc gad_inv_x1
CLC yc 0 0.003395301p

.control
option gmin=1e-12 abstol=1e-12 reltol=1e-4 trtol=1
let lo = 0.2 * vsup
let hi = 0.8 * vsup
set lo = $&lo
set hi = $&hi
tran 0.1p 11n 0 2p
let u = v(s) - v(a)
meas tran cap_area_rise INTEG u FROM=0.9n TO=5.9n
meas tran cap_area_fall INTEG u FROM=5.9n TO=10.9n
meas tran cap_in_rise TRIG v(a) VAL=$lo RISE=1 TARG v(a) VAL=$hi RISE=1
meas tran cap_in_fall TRIG v(a) VAL=$hi FALL=1 TARG v(a) VAL=$lo FALL=1
meas tran cap_a_end1 FIND v(a) AT=5.9n
meas tran cap_a_end2 FIND v(a) AT=10.9n
let cap_r = 6000
print cap_r
quit
.endc
.end
