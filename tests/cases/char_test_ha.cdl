* gad_test_ha -- a made-up half adder (COUT = A&B, SUM = A^B) for the tests of
* tests/test_char.tcl only: its CDL gives the Verilog writer and its check the
* ports of the Liberty written from planted characterization data.  No layout,
* no netlist of devices; not a cell of the library.
.SUBCKT gad_test_ha A B COUT SUM VGND VVDD VDD
.ENDS gad_test_ha
