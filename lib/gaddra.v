// Gaddra cell library: Verilog models (Gaddra specification §7.6, §4.3).
// Generated file: written by char/verilog.tcl from gaddra__tt_025C_1v80.lib; regenerate with `make lib-update`. Do not edit.
// Specify delays: the tt Liberty's cell_rise and cell_fall at input transition 0.0531329 ns and load 0.003395301 pF.
// Ports in the CDL's order; an output is x unless VVDD = VDD = 1 and VGND = 0.
// No radiation or silicon results are claimed; total-dose behaviour was not simulated.
`timescale 1ns/1ps

`celldefine
module gad_gr (VGND, VVDD, VDD);
  input VGND;
  input VVDD;
  input VDD;
endmodule
`endcelldefine

`celldefine
module gad_inv_x1 (A, Y, VGND, VVDD, VDD);
  input A;
  output Y;
  input VGND;
  input VVDD;
  input VDD;
  wire pwr_ok = (VVDD === 1'b1) && (VDD === 1'b1) && (VGND === 1'b0);
  assign Y = pwr_ok ? (~A) : 1'bx;
  specify
    (A => Y) = (0.05460647, 0.0278754);
  endspecify
endmodule
`endcelldefine
