* FO4 bench (fanout of four), a hand-written deck template, not generated.
* char/fo4/fo4.tcl fills in the fields (upper-case names between at signs) and runs it once per inverter
* (Gaddra specification §7.1: the project's cells and the kit's cells on the
* same bench and models, each on its own Magic extraction with R and C).
*
* Topology.  Every inverter is the same cell (@CELL@).  The chain X1 X2 X3 X4
* is driven by an ideal ramp at its input "in"; X1 and X2 shape the edge that
* reaches the stage under test, X3.  Every inverter of the chain and every
* side load drives exactly four inverters:
*   X1 drives X2 and three side loads;  X2 drives X3 and three side loads;
*   X3 (the stage under test) drives X4 and three side loads;
*   X4 drives four leaves;  each side load drives four leaves.
* A side load (XS..) is an inverter whose output drives four leaves (subcircuit
* side); a leaf is an inverter whose output is open (subcircuit leaf4 holds
* four).  So each of X3's four loads itself drives four copies, and the edge
* at X3's input comes from an FO4 stage driven by an FO4 stage.
* 4 chain + 9 side loads + 40 leaves = 53 copies.
*
* Measured (ngspice .meas):
*   fall, rise   X3's delay, 50% of n2 to 50% of n3 (the input rises at
*                0.2 ns: n2 rises, n3 falls; it falls at 1.2 ns: n3 rises)
*   qsup         charge from the one supply source VSUP over one full cycle of
*                the input (0.1 ns to 2.1 ns, input low at both ends) for all
*                53 copies; it also holds leakage over those 2 ns
*   qin_f qin_r  charge into X4's input (through the 0 V source VAM) over n3's
*                falling window (0.1-1.1 ns) and rising window (1.1-2.1 ns);
*                input capacitance = |charge| / V, Miller charge included
*   v*_end       every chain node and one leaf near its rail at the windows'
*                ends (the edges are whole inside the windows)
*
* Fields: @MODELS@ the kit's combined model library, @SECTION@ its section,
* @TEMP@ (C), @VDD@ (V), @NETLIST@ the cell's extracted netlist, @CELL@ its
* subcircuit, @PINS@ the cell's ports in its own order mapped onto the
* wrapper's nodes a (input), y (output), vdd (supply) and 0 (ground).

.lib @MODELS@ @SECTION@
.include @NETLIST@
.temp @TEMP@
.options reltol=1e-4 trtol=0.5

.subckt inv a y vdd
Xc @PINS@ @CELL@
.ends inv

.subckt leaf4 a vdd
Xl1 a o1 vdd inv
Xl2 a o2 vdd inv
Xl3 a o3 vdd inv
Xl4 a o4 vdd inv
.ends leaf4

.subckt side a vdd
Xs a y vdd inv
Xl y vdd leaf4
.ends side

VSUP vdd 0 @VDD@
VIN in 0 PWL(0 0 0.2n 0 0.25n @VDD@ 1.2n @VDD@ 1.25n 0)

X1 in n1 vdd inv
XS1a n1 vdd side
XS1b n1 vdd side
XS1c n1 vdd side

X2 n1 n2 vdd inv
XS2a n2 vdd side
XS2b n2 vdd side
XS2c n2 vdd side

* the stage under test
X3 n2 n3 vdd inv
XS3a n3 vdd side
XS3b n3 vdd side
XS3c n3 vdd side
VAM n3 n3x 0

X4 n3x n4 vdd inv
XL4 n4 vdd leaf4

.tran 0.5p 2.2n 0 2p

.meas tran fall TRIG v(n2) VAL=@HALF@ RISE=1 TARG v(n3) VAL=@HALF@ FALL=1
.meas tran rise TRIG v(n2) VAL=@HALF@ FALL=1 TARG v(n3) VAL=@HALF@ RISE=1
.meas tran qsup INTEG i(VSUP) FROM=0.1n TO=2.1n
.meas tran qin_f INTEG i(VAM) FROM=0.1n TO=1.1n
.meas tran qin_r INTEG i(VAM) FROM=1.1n TO=2.1n
.meas tran vn1_a FIND v(n1) AT=1.1n
.meas tran vn2_a FIND v(n2) AT=1.1n
.meas tran vn3_a FIND v(n3) AT=1.1n
.meas tran vn4_a FIND v(n4) AT=1.1n
.meas tran vn1_b FIND v(n1) AT=2.1n
.meas tran vn2_b FIND v(n2) AT=2.1n
.meas tran vn3_b FIND v(n3) AT=2.1n
.meas tran vn4_b FIND v(n4) AT=2.1n
.meas tran vleaf_a FIND v(xl4.o1) AT=1.1n
.meas tran vleaf_b FIND v(xl4.o1) AT=2.1n
.end
