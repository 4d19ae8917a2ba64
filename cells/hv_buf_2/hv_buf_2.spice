* hv_buf_2: X = A, two inverters, the second twice the first
.subckt hv_buf_2 A X VDD VSS
XMN0 net1 A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP0 net1 A VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
XMN1 X net1 VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN2 X net1 VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP1 X net1 VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
XMP2 X net1 VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
.ends
