* hv_aoi21_1 with B1 named twice, for the study's port check
.subckt hv_aoi21_1 A1 A2 B1 B1 Y VDD VSS
.ends hv_aoi21_1
