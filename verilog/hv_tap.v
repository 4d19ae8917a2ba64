// Written by char/verilog.tcl from cells/hv_tap/hv_tap.v and build/lib/hv_tt_3p30V_25C.lib; do not edit.
`timescale 1ns/1ps
// hv_tap: NWell and substrate ties.
module hv_tap ();
endmodule
