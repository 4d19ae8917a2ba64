* hv_fa_1 ports for the characteriser's plan; no device is read
.subckt hv_fa_1 A B CI S CO VDD VSS
.ends hv_fa_1
