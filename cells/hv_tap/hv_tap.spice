* hv_tap: no devices
.subckt hv_tap VDD VSS
.ends
