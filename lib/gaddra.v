// Gaddra cell library: Verilog models (Gaddra specification §7.6, §4.3).
// Generated file: written by char/verilog.tcl from gaddra__tt_025C_1v80.lib; regenerate with `make lib-update`. Do not edit.
// Specify delays: the tt Liberty's cell_rise and cell_fall at input transition 0.0531329 ns and load 0.003395301 pF.
// With `define USE_POWER_PINS (the kit's macro name): ports in the CDL's order, and an output is x
// unless VVDD = VDD = 1 and VGND = 0.  Without it: the signal ports only, and the outputs are
// their functions (for netlists without power pins, as Yosys and OpenROAD write them).
// No radiation or silicon results are claimed; total-dose behaviour was not simulated.
// Lint warnings of Verilator (--lint-only -Wall): this one file holds every cell's module, as the
// kit's sky130_fd_sc_hd.v does, so its name cannot match each module (DECLFILENAME) and no module
// instantiates another (MULTITOP): both are turned off here and on again at the end of the file.
// A tap cell's module only carries rails that no logic reads (UNUSEDSIGNAL): turned off around
// those port declarations alone, in the power-pin form.  The specify blocks still give
// SPECIFYIGN (Verilator ignores specify), as the kit's models also do.
`timescale 1ns/1ps
`default_nettype none
/* verilator lint_off DECLFILENAME */
/* verilator lint_off MULTITOP */

`ifdef USE_POWER_PINS
`celldefine
module gad_gr (VGND, VVDD, VDD);
  /* verilator lint_off UNUSEDSIGNAL */
  input VGND;
  input VVDD;
  input VDD;
  /* verilator lint_on UNUSEDSIGNAL */
endmodule
`endcelldefine
`else
`celldefine
module gad_gr;
endmodule
`endcelldefine
`endif

`ifdef USE_POWER_PINS
`celldefine
module gad_ha_x1 (A, B, COUT, SUM, VGND, VVDD, VDD);
  input A;
  input B;
  output COUT;
  output SUM;
  input VGND;
  input VVDD;
  input VDD;
  wire pwr_ok = (VVDD === 1'b1) && (VDD === 1'b1) && (VGND === 1'b0);
  assign COUT = pwr_ok ? (A & B) : 1'bx;
  assign SUM = pwr_ok ? (A ^ B) : 1'bx;
  specify
    (A => COUT) = (0.10433, 0.1649105);
    (B => COUT) = (0.1110637, 0.1990294);
    if (B == 1'b0) (A +=> SUM) = (0.1083167, 0.3147558);
    if (B == 1'b1) (A -=> SUM) = (0.2356268, 0.1929962);
    if (A == 1'b0) (B +=> SUM) = (0.1000572, 0.293544);
    if (A == 1'b1) (B -=> SUM) = (0.2773818, 0.199724);
  endspecify
endmodule
`endcelldefine
`else
`celldefine
module gad_ha_x1 (A, B, COUT, SUM);
  input A;
  input B;
  output COUT;
  output SUM;
  assign COUT = A & B;
  assign SUM = A ^ B;
  specify
    (A => COUT) = (0.10433, 0.1649105);
    (B => COUT) = (0.1110637, 0.1990294);
    if (B == 1'b0) (A +=> SUM) = (0.1083167, 0.3147558);
    if (B == 1'b1) (A -=> SUM) = (0.2356268, 0.1929962);
    if (A == 1'b0) (B +=> SUM) = (0.1000572, 0.293544);
    if (A == 1'b1) (B -=> SUM) = (0.2773818, 0.199724);
  endspecify
endmodule
`endcelldefine
`endif

`ifdef USE_POWER_PINS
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
    (A => Y) = (0.05109549, 0.0288695);
  endspecify
endmodule
`endcelldefine
`else
`celldefine
module gad_inv_x1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.05109549, 0.0288695);
  endspecify
endmodule
`endcelldefine
`endif

/* verilator lint_on MULTITOP */
/* verilator lint_on DECLFILENAME */
`default_nettype wire
