* hv_aoi21_1: Y = !((A1 & A2) | B1)
.subckt hv_aoi21_1 A1 A2 B1 Y VDD VSS
XMN0 Y A1 n1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN1 n1 A2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN2 Y B1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP0 p A1 VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
XMP1 p A2 VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
XMP2 Y B1 p VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
.ends
