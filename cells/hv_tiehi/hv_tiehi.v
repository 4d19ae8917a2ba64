// hv_tiehi: constant one.
module hv_tiehi (output HI);
  assign HI = 1'b1;
endmodule
