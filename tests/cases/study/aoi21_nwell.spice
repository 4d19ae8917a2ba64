* hv_aoi21_1 with its NWell on a port of its own, for the study's port check
.subckt hv_aoi21_1 A1 A2 B1 Y VDD VSS NW
.ends hv_aoi21_1
