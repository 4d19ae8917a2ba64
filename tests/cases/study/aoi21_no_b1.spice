* hv_aoi21_1 without its B1 port, for the study's port check
.subckt hv_aoi21_1 A1 A2 Y VDD VSS
.ends hv_aoi21_1
