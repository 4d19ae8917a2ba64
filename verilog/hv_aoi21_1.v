// Written by char/verilog.tcl from cells/hv_aoi21_1/hv_aoi21_1.v and build/lib/hv_tt_3p30V_25C.lib; do not edit.
`timescale 1ns/1ps
// hv_aoi21_1: and-or-invert, Y = !((A1 & A2) | B1).
module hv_aoi21_1 (input A1, input A2, input B1, output Y);
  assign Y = ~((A1 & A2) | B1);
  specify
    (A1 => Y) = (0.245, 0.174);
    (A2 => Y) = (0.265, 0.166);
    (B1 => Y) = (0.267, 0.124);
  endspecify
endmodule
