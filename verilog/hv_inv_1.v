// Written by char/verilog.tcl from cells/hv_inv_1/hv_inv_1.v and build/lib/hv_tt_3p30V_25C.lib; do not edit.
`timescale 1ns/1ps
// hv_inv_1: inverter.
module hv_inv_1 (input A, output Y);
  assign Y = ~A;
  specify
    (A => Y) = (0.155, 0.135);
  endspecify
endmodule
