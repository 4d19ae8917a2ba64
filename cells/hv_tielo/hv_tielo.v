// hv_tielo: constant zero.
module hv_tielo (output LO);
  assign LO = 1'b0;
endmodule
