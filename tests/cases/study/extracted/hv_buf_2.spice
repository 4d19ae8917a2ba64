* hv_buf_2, ports only, for the study tests on the stand-in ngspice
.subckt hv_buf_2 A X VDD VSS
.ends hv_buf_2
