* Independent bench for gad_gr (Gaddra specification §7.7, §9.4).
* A hand-written deck, not generated; char/sim.tcl's §9.3 DC test of the tap is a separate
* deck of the characterizer's side.  The tap cell has no timing
* and no devices; its Liberty holds area and pg_pins only, and this bench
* checks the one electrical claim behind them: the three rails are not
* joined.  A 1 TOhm resistor from each rail to its source stands in for
* the source's own path, so a short shows as a voltage, not only as a
* current: each rail is driven through it, VDD at the corner voltage,
* VVDD at 0 V ("sleep"), VGND at 0 V.  No device, so no model library:
* corner.inc (written by char/indep/run.tcl) holds .temp, the parameter
* "supply" and the .include of build/gad_gr/gad_gr.pex.spice.
*@ ports VGND VVDD VDD
*@ rail VDD supply
*@ rail VVDD 0
*@ rail VGND 0
.include corner.inc
VVDD vvdd_s 0 0
VDD  vdd_s  0 {supply}
VGND vgnd_s 0 0
RVVDD vvdd_s vvdd 1e12
RVDD  vdd_s  vdd  1e12
RVGND vgnd_s vgnd 1e12
X1 vgnd vvdd vdd gad_gr
.control
op
let r_vvdd = v(vvdd)
let r_vdd = v(vdd)
let r_vgnd = v(vgnd)
print r_vvdd r_vdd r_vgnd
quit
.endc
.end
