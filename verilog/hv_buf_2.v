// Written by char/verilog.tcl from cells/hv_buf_2/hv_buf_2.v and build/lib/hv_tt_3p30V_25C.lib; do not edit.
`timescale 1ns/1ps
// hv_buf_2: buffer.
module hv_buf_2 (input A, output X);
  assign X = A;
  specify
    (A => X) = (0.203, 0.216);
  endspecify
endmodule
