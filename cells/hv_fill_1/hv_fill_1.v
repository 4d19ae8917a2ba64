// hv_fill_1: filler.
module hv_fill_1 ();
endmodule
