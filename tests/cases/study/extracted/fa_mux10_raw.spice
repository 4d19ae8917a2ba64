* fa_mux10_raw, ports only, for the study tests on the stand-in ngspice
.subckt fa_mux10_raw A B CI S CO VDD VSS
.ends fa_mux10_raw
