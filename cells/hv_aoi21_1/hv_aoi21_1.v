// hv_aoi21_1: and-or-invert, Y = !((A1 & A2) | B1).
module hv_aoi21_1 (input A1, input A2, input B1, output Y);
  assign Y = ~((A1 & A2) | B1);
endmodule
