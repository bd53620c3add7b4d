// Planted timing case for tests/test_block.tcl: beside one gad_inv_x1, an
// instance of gad_nocell_x1, a made-up cell that no Liberty file of the
// library holds.  OpenSTA links it as a black box with a warning only; the
// block's timing verdict must fail and name it.
module unlinked (a, y, z);
  input a;
  output y, z;
  gad_inv_x1 d0 (.A(a), .Y(y));
  gad_nocell_x1 u1 (.A(a), .Y(z));
endmodule
