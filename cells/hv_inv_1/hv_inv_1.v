// hv_inv_1: inverter.
module hv_inv_1 (input A, output Y);
  assign Y = ~A;
endmodule
