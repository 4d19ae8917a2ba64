* hv_fill_1: no devices
.subckt hv_fill_1 VDD VSS
.ends
