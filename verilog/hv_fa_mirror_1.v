// Written by char/verilog.tcl from cells/hv_fa_mirror_1/hv_fa_mirror_1.v and build/lib/hv_tt_3p30V_25C.lib; do not edit.
`timescale 1ns/1ps
// hv_fa_mirror_1: full adder, S = A ^ B ^ CI, CO = majority of A, B, CI.
module hv_fa_mirror_1 (input A, input B, input CI, output S, output CO);
  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (CI & (A | B));
  specify
    if (~B && ~CI) (A => S) = (0.243, 0.462);
    if (B && CI) (A => S) = (0.273, 0.388);
    if (~B && CI) (A => S) = (0.463, 0.463);
    if (B && ~CI) (A => S) = (0.467, 0.450);
    if (~A && ~CI) (B => S) = (0.233, 0.455);
    if (A && CI) (B => S) = (0.284, 0.361);
    if (~A && CI) (B => S) = (0.480, 0.478);
    if (A && ~CI) (B => S) = (0.456, 0.470);
    if (~A && ~B) (CI => S) = (0.226, 0.458);
    if (A && B) (CI => S) = (0.292, 0.344);
    if (~A && B) (CI => S) = (0.462, 0.485);
    if (A && ~B) (CI => S) = (0.449, 0.465);
    (A => CO) = (0.283, 0.402);
    (B => CO) = (0.304, 0.420);
    (CI => CO) = (0.290, 0.395);
  endspecify
endmodule
