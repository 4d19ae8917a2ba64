// Written by char/verilog.tcl from cells/hv_tielo/hv_tielo.v and build/lib/hv_tt_3p30V_25C.lib; do not edit.
`timescale 1ns/1ps
// hv_tielo: constant zero.
module hv_tielo (output LO);
  assign LO = 1'b0;
endmodule
