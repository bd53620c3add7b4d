* Hand-written check deck for char/kit_compare.md (tests/test_kit.tcl):
* one inverter @CELL@ at @CORNER@ driven by a linear ramp whose 20%-80%
* time is the §7.6 input transition (0 to 100% in @FULL@ ns), loaded by the
* §7.6 load; its 50%-50% delays, and its leakage at A = 0 and A = 1 from
* two more copies at their operating point.  The fields between at-signs
* are filled in by the test; the PINS fields map the cell's ports onto
* the input, the output, one supply (supply and n-well) and ground.
.lib @MODELS@ @SECTION@
.include @NETLIST@
.temp @TEMP@
.options reltol=1e-4
Vdd vdd 0 @VDD@
Vin a 0 PWL(0 0 1n 0 @T1@n @VDD@ 6n @VDD@ @T2@n 0)
Xc @PINSC@ @CELL@
Cl y 0 @LOAD@p
Vd0 vdd0 0 @VDD@
Va0 a0 0 0
X0 @PINS0@ @CELL@
Vd1 vdd1 0 @VDD@
Va1 a1 0 @VDD@
X1 @PINS1@ @CELL@
.meas tran rise TRIG v(a) VAL=@HALF@ FALL=1 TARG v(y) VAL=@HALF@ RISE=1
.meas tran fall TRIG v(a) VAL=@HALF@ RISE=1 TARG v(y) VAL=@HALF@ FALL=1
.control
option gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-12
op
let leak0 = -i(Vd0)
let leak1 = -i(Vd1)
print leak0 leak1
option gmin=1e-12 abstol=1e-12 reltol=1e-4 vntol=1e-6
tran 1p 11n 0 2p
quit
.endc
.end
