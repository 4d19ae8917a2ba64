* hv_fill_2: no devices
.subckt hv_fill_2 VDD VSS
.ends
