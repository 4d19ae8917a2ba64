// hv_tap: NWell and substrate ties.
module hv_tap ();
endmodule
