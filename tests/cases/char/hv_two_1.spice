* hv_two_1, two inverters on one input, for the characteriser tests; the stand-in ngspice never reads the devices
.subckt hv_two_1 A Y Z VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP0 Y A VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
XMN1 Z A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP1 Z A VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
.ends hv_two_1
