// Written by char/verilog.tcl from cells/hv_fill_2/hv_fill_2.v and build/lib/hv_tt_3p30V_25C.lib; do not edit.
`timescale 1ns/1ps
// hv_fill_2: filler.
module hv_fill_2 ();
endmodule
