* hv_fa_mirror_1, ports only, for the study tests on the stand-in ngspice
.subckt hv_fa_mirror_1 A B CI S CO VDD VSS
.ends hv_fa_mirror_1
