* hv_tiehi: HI = 1 through a PMOS whose gate sits on an NMOS diode
.subckt hv_tiehi HI VDD VSS
XMN net1 net1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP HI net1 VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
.ends
