* one input, two outputs, for the study's measurement tests; never simulated
.subckt pair A Y Z VDD VSS
.ends pair
