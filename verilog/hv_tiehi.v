// Written by char/verilog.tcl from cells/hv_tiehi/hv_tiehi.v and build/lib/hv_tt_3p30V_25C.lib; do not edit.
`timescale 1ns/1ps
// hv_tiehi: constant one.
module hv_tiehi (output HI);
  assign HI = 1'b1;
endmodule
