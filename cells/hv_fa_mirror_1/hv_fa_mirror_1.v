// hv_fa_mirror_1: full adder, S = A ^ B ^ CI, CO = majority of A, B, CI.
module hv_fa_mirror_1 (input A, input B, input CI, output S, output CO);
  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (CI & (A | B));
endmodule
