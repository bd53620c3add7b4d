* Independent bench for gad_ha_x1, COUT = A&B, SUM = A^B (Gaddra
* specification §7.5, §7.7, §9.4): the cell's one bench deck.
* Hand-written, not generated; run by char/indep/run.tcl, which writes
* beside it models.inc (the kit's model library at the corner's section)
* and corner.inc (.temp, the parameter "supply", the .include of
* build/gad_ha_x1/gad_ha_x1.pex.spice), and which runs the timing copies
* that the "*@ arc" lines ask for (run.tcl's header: real gad_inv_x1
* driver edges tuned to each point's 20%-80% time, a linear ramp at
* 0.01 ns; each copy's other output unloaded).
*
* Every arc of the Liberty, at five points each (P on the diagonal, the
* mirror pairs M1/M2 and N1/N2 off it):
*   COUT from A and from B: positive_unate, the other input at 1;
*   SUM from A and from B: positive_unate with the other input at 0,
*   negative_unate with the other input at 1 (the two timing groups of one
*   related_pin, told apart by their timing_sense).
*@ ports A B COUT SUM VGND VVDD VDD
*@ points P M1 M2 N1 N2
*@ arc A COUT positive_unate B=1
*@ arc B COUT positive_unate A=1
*@ arc A SUM positive_unate B=0
*@ arc A SUM negative_unate B=1
*@ arc B SUM positive_unate A=0
*@ arc B SUM negative_unate A=1
*@ cap A B=0
*@ cap A B=1
*@ cap B A=0
*@ cap B A=1
*@ state s00 A=0 B=0
*@ state s01 A=0 B=1
*@ state s10 A=1 B=0
*@ state s11 A=1 B=1
*
* 1. Input capacitance of pins A and B, each through a known series
* resistor, with the other input at 0 V (the step switches SUM) and at VDD
* (it switches SUM and COUT): four copies.  A 1 ps step of VDD, then back
* to 0 V, drives the pin through 6 kOhm; both outputs are loaded by
* 0.003395301 pF (the §7.6 point) and each copy has its own supplies.  The
* voltage area between the source and the pin, integrated over each edge
* until it has settled (5 ns), is R times the charge the pin took, so
* C = area / (R * VDD) on the rising and on the falling step;
* char/indep/compare.tcl takes their mean per copy and compares the worst
* (greatest) of a pin's copies with the Liberty's capacitance.  Only node
* voltages are measured.
*
* 2. Leakage per input state (four states), and the outputs (the function
* and the timing senses), from the operating point: one copy per state,
* its inputs on DC sources.  A power-up transient (gad_inv_x1.sp's method)
* does not settle here: the internal nodes of the series stacks charge
* through picoampere leakage, a time constant of the order of 100 us (a
* 10 ms run of a stand-in half adder stopped with "timestep too small"),
* so this deck solves the operating point, twice: at gmin 1e-18 S per
* junction (the _a figures) and at 1e-20 S (the _b figures);
* compare.tcl wants the two within 1%.  vin is the two input sources'
* current together.  This is the characterizer's route to the same state
* function (char/README.md); the deck and its reading are the bench's own.
*
* The capacitance transient and the operating points run in this one deck,
* each with its own options; each copy has its own sources.
.include models.inc
.include corner.inc
.csparam vsup = {supply}

* ---- 1. pin capacitance: pin A with B at 0 V and at VDD, pin B with A at 0 V and at VDD
VSab0 sab0 0 PWL(0 0 1n 0 1.001n {supply} 6n {supply} 6.001n 0)
RSab0 sab0 cab0 6k
VVDDCab0 vvddcab0 0 {supply}
VDDCab0  vddcab0  0 {supply}
VGNDCab0 vgndcab0 0 0
XCab0 cab0 vgndcab0 ccoutab0 csumab0 vgndcab0 vvddcab0 vddcab0 gad_ha_x1
CLCab01 ccoutab0 0 0.003395301p
CLCab02 csumab0 0 0.003395301p

VSab1 sab1 0 PWL(0 0 1n 0 1.001n {supply} 6n {supply} 6.001n 0)
RSab1 sab1 cab1 6k
VVDDCab1 vvddcab1 0 {supply}
VDDCab1  vddcab1  0 {supply}
VGNDCab1 vgndcab1 0 0
XCab1 cab1 vvddcab1 ccoutab1 csumab1 vgndcab1 vvddcab1 vddcab1 gad_ha_x1
CLCab11 ccoutab1 0 0.003395301p
CLCab12 csumab1 0 0.003395301p

VSba0 sba0 0 PWL(0 0 1n 0 1.001n {supply} 6n {supply} 6.001n 0)
RSba0 sba0 cba0 6k
VVDDCba0 vvddcba0 0 {supply}
VDDCba0  vddcba0  0 {supply}
VGNDCba0 vgndcba0 0 0
XCba0 vgndcba0 cba0 ccoutba0 csumba0 vgndcba0 vvddcba0 vddcba0 gad_ha_x1
CLCba01 ccoutba0 0 0.003395301p
CLCba02 csumba0 0 0.003395301p

VSba1 sba1 0 PWL(0 0 1n 0 1.001n {supply} 6n {supply} 6.001n 0)
RSba1 sba1 cba1 6k
VVDDCba1 vvddcba1 0 {supply}
VDDCba1  vddcba1  0 {supply}
VGNDCba1 vgndcba1 0 0
XCba1 vvddcba1 cba1 ccoutba1 csumba1 vgndcba1 vvddcba1 vddcba1 gad_ha_x1
CLCba11 ccoutba1 0 0.003395301p
CLCba12 csumba1 0 0.003395301p

* ---- 2. leakage, one copy per input state (A, B)
VVDD00 vvdd00 0 {supply}
VDD00  vdd00  0 {supply}
VGND00 vgnd00 0 0
VA00   a00    0 0
VB00   b00    0 0
X00 a00 b00 cout00 sum00 vgnd00 vvdd00 vdd00 gad_ha_x1

VVDD01 vvdd01 0 {supply}
VDD01  vdd01  0 {supply}
VGND01 vgnd01 0 0
VA01   a01    0 0
VB01   b01    0 {supply}
X01 a01 b01 cout01 sum01 vgnd01 vvdd01 vdd01 gad_ha_x1

VVDD10 vvdd10 0 {supply}
VDD10  vdd10  0 {supply}
VGND10 vgnd10 0 0
VA10   a10    0 {supply}
VB10   b10    0 0
X10 a10 b10 cout10 sum10 vgnd10 vvdd10 vdd10 gad_ha_x1

VVDD11 vvdd11 0 {supply}
VDD11  vdd11  0 {supply}
VGND11 vgnd11 0 0
VA11   a11    0 {supply}
VB11   b11    0 {supply}
X11 a11 b11 cout11 sum11 vgnd11 vvdd11 vdd11 gad_ha_x1

.control
* ---- 1. pin capacitance
option gmin=1e-12 abstol=1e-12 reltol=1e-4 trtol=1
tran 0.1p 11n 0 2p
let uab0 = v(sab0) - v(cab0)
meas tran cap_a_b0_area_rise INTEG uab0 FROM=0.9n TO=5.9n
meas tran cap_a_b0_area_fall INTEG uab0 FROM=5.9n TO=10.9n
meas tran cap_a_b0_end1 FIND v(cab0) AT=5.9n
meas tran cap_a_b0_end2 FIND v(cab0) AT=10.9n
let uab1 = v(sab1) - v(cab1)
meas tran cap_a_b1_area_rise INTEG uab1 FROM=0.9n TO=5.9n
meas tran cap_a_b1_area_fall INTEG uab1 FROM=5.9n TO=10.9n
meas tran cap_a_b1_end1 FIND v(cab1) AT=5.9n
meas tran cap_a_b1_end2 FIND v(cab1) AT=10.9n
let uba0 = v(sba0) - v(cba0)
meas tran cap_b_a0_area_rise INTEG uba0 FROM=0.9n TO=5.9n
meas tran cap_b_a0_area_fall INTEG uba0 FROM=5.9n TO=10.9n
meas tran cap_b_a0_end1 FIND v(cba0) AT=5.9n
meas tran cap_b_a0_end2 FIND v(cba0) AT=10.9n
let uba1 = v(sba1) - v(cba1)
meas tran cap_b_a1_area_rise INTEG uba1 FROM=0.9n TO=5.9n
meas tran cap_b_a1_area_fall INTEG uba1 FROM=5.9n TO=10.9n
meas tran cap_b_a1_end1 FIND v(cba1) AT=5.9n
meas tran cap_b_a1_end2 FIND v(cba1) AT=10.9n
let cap_r = 6000
print cap_r
* ---- 2. leakage and outputs: the operating point at two gmin
option gmin=1e-18 abstol=1e-15 reltol=1e-4
op
let s00_vvdd_a = i(VVDD00)
let s00_vdd_a = i(VDD00)
let s01_vvdd_a = i(VVDD01)
let s01_vdd_a = i(VDD01)
let s10_vvdd_a = i(VVDD10)
let s10_vdd_a = i(VDD10)
let s11_vvdd_a = i(VVDD11)
let s11_vdd_a = i(VDD11)
print s00_vvdd_a s00_vdd_a s01_vvdd_a s01_vdd_a
print s10_vvdd_a s10_vdd_a s11_vvdd_a s11_vdd_a
option gmin=1e-20 abstol=1e-15 reltol=1e-4
op
let s00_vvdd_b = i(VVDD00)
let s00_vdd_b = i(VDD00)
let s00_vgnd_b = i(VGND00)
let s00_vin_b = i(VA00) + i(VB00)
let s00_cout = v(cout00)
let s00_sum = v(sum00)
let s01_vvdd_b = i(VVDD01)
let s01_vdd_b = i(VDD01)
let s01_vgnd_b = i(VGND01)
let s01_vin_b = i(VA01) + i(VB01)
let s01_cout = v(cout01)
let s01_sum = v(sum01)
let s10_vvdd_b = i(VVDD10)
let s10_vdd_b = i(VDD10)
let s10_vgnd_b = i(VGND10)
let s10_vin_b = i(VA10) + i(VB10)
let s10_cout = v(cout10)
let s10_sum = v(sum10)
let s11_vvdd_b = i(VVDD11)
let s11_vdd_b = i(VDD11)
let s11_vgnd_b = i(VGND11)
let s11_vin_b = i(VA11) + i(VB11)
let s11_cout = v(cout11)
let s11_sum = v(sum11)
print s00_vvdd_b s00_vdd_b s00_vgnd_b s00_vin_b
print s00_cout s00_sum s01_vvdd_b s01_vdd_b
print s01_vgnd_b s01_vin_b s01_cout s01_sum
print s10_vvdd_b s10_vdd_b s10_vgnd_b s10_vin_b
print s10_cout s10_sum s11_vvdd_b s11_vdd_b
print s11_vgnd_b s11_vin_b s11_cout s11_sum
quit
.endc
.end
