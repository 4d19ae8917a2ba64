* hv_aoi21_1, ports only, for the study tests on the stand-in ngspice
.subckt hv_aoi21_1 A1 A2 B1 Y VDD VSS
.ends hv_aoi21_1
