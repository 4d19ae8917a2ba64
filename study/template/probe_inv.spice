* probe_inv: template study inverter
.subckt probe_inv A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
.ends
