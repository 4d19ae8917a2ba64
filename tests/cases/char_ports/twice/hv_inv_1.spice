* hv_inv_1 naming port A twice, for tests/char.test
.subckt hv_inv_1 A Y VDD VSS A
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
.ends hv_inv_1
