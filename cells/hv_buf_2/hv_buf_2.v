// hv_buf_2: buffer.
module hv_buf_2 (input A, output X);
  assign X = A;
endmodule
