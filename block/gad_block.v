// gad_block -- the routed block of Gaddra specification §10.
// Written directly, not generated: four inverter chains (a0..a3 -> y0..y3, six stages each,
// so y = a), a fan-out tree (a4 -> one inverter -> three -> six, so z = a4)
// and three half adders on the chains' middle nets (c0_n3..c3_n3, each the
// inverse of its chain's input): h0 and h1 add two chains each, h2 adds
// their carries, so s0 = a0^a1, s1 = a2^a3, s2 = k0^k1 and k2 = k0&k1 with
// k0 = !a0&!a1, k1 = !a2&!a3.  Every SUM and COUT is used.
// 34 gad_inv_x1 and 3 gad_ha_x1; the flow adds gad_gr taps and fillers.
// Supplies (VGND, VVDD, VDD) are joined by the flow's global connections,
// not listed here.
module gad_block (a0, a1, a2, a3, a4, y0, y1, y2, y3, z0, z1, z2, z3, z4, z5, s0, s1, s2, k2);
  input  a0, a1, a2, a3, a4;
  output y0, y1, y2, y3, z0, z1, z2, z3, z4, z5, s0, s1, s2, k2;
  // chain 0: a0 -> y0
  wire c0_n1, c0_n2, c0_n3, c0_n4, c0_n5;
  gad_inv_x1 c0_u0 (.A(a0), .Y(c0_n1));
  gad_inv_x1 c0_u1 (.A(c0_n1), .Y(c0_n2));
  gad_inv_x1 c0_u2 (.A(c0_n2), .Y(c0_n3));
  gad_inv_x1 c0_u3 (.A(c0_n3), .Y(c0_n4));
  gad_inv_x1 c0_u4 (.A(c0_n4), .Y(c0_n5));
  gad_inv_x1 c0_u5 (.A(c0_n5), .Y(y0));
  // chain 1: a1 -> y1
  wire c1_n1, c1_n2, c1_n3, c1_n4, c1_n5;
  gad_inv_x1 c1_u0 (.A(a1), .Y(c1_n1));
  gad_inv_x1 c1_u1 (.A(c1_n1), .Y(c1_n2));
  gad_inv_x1 c1_u2 (.A(c1_n2), .Y(c1_n3));
  gad_inv_x1 c1_u3 (.A(c1_n3), .Y(c1_n4));
  gad_inv_x1 c1_u4 (.A(c1_n4), .Y(c1_n5));
  gad_inv_x1 c1_u5 (.A(c1_n5), .Y(y1));
  // chain 2: a2 -> y2
  wire c2_n1, c2_n2, c2_n3, c2_n4, c2_n5;
  gad_inv_x1 c2_u0 (.A(a2), .Y(c2_n1));
  gad_inv_x1 c2_u1 (.A(c2_n1), .Y(c2_n2));
  gad_inv_x1 c2_u2 (.A(c2_n2), .Y(c2_n3));
  gad_inv_x1 c2_u3 (.A(c2_n3), .Y(c2_n4));
  gad_inv_x1 c2_u4 (.A(c2_n4), .Y(c2_n5));
  gad_inv_x1 c2_u5 (.A(c2_n5), .Y(y2));
  // chain 3: a3 -> y3
  wire c3_n1, c3_n2, c3_n3, c3_n4, c3_n5;
  gad_inv_x1 c3_u0 (.A(a3), .Y(c3_n1));
  gad_inv_x1 c3_u1 (.A(c3_n1), .Y(c3_n2));
  gad_inv_x1 c3_u2 (.A(c3_n2), .Y(c3_n3));
  gad_inv_x1 c3_u3 (.A(c3_n3), .Y(c3_n4));
  gad_inv_x1 c3_u4 (.A(c3_n4), .Y(c3_n5));
  gad_inv_x1 c3_u5 (.A(c3_n5), .Y(y3));
  // fan-out tree: a4 -> t0 -> t1_0..t1_2 -> z0..z5
  wire t0, t1_0, t1_1, t1_2;
  gad_inv_x1 t_u0 (.A(a4), .Y(t0));
  gad_inv_x1 t_u1_0 (.A(t0), .Y(t1_0));
  gad_inv_x1 t_u1_1 (.A(t0), .Y(t1_1));
  gad_inv_x1 t_u1_2 (.A(t0), .Y(t1_2));
  gad_inv_x1 t_u2_0 (.A(t1_0), .Y(z0));
  gad_inv_x1 t_u2_1 (.A(t1_0), .Y(z1));
  gad_inv_x1 t_u2_2 (.A(t1_1), .Y(z2));
  gad_inv_x1 t_u2_3 (.A(t1_1), .Y(z3));
  gad_inv_x1 t_u2_4 (.A(t1_2), .Y(z4));
  gad_inv_x1 t_u2_5 (.A(t1_2), .Y(z5));
  // half adders: h0 (chains 0, 1), h1 (chains 2, 3), h2 (their carries)
  wire k0, k1;
  gad_ha_x1 h0 (.A(c0_n3), .B(c1_n3), .COUT(k0), .SUM(s0));
  gad_ha_x1 h1 (.A(c2_n3), .B(c3_n3), .COUT(k1), .SUM(s1));
  gad_ha_x1 h2 (.A(k0), .B(k1), .COUT(k2), .SUM(s2));
endmodule
