// hv_fill_2: filler.
module hv_fill_2 ();
endmodule
