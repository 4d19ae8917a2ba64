* hv_inv_1, ports only, for the study tests on the stand-in ngspice
.subckt hv_inv_1 A Y VDD VSS
.ends hv_inv_1
