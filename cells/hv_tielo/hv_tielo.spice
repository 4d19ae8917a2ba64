* hv_tielo: LO = 0 through an NMOS whose gate sits on a PMOS diode
.subckt hv_tielo LO VDD VSS
XMN LO net1 VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP net1 net1 VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
.ends
