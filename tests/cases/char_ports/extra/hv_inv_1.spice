* hv_inv_1 with a port that its description lacks, for tests/char.test
.subckt hv_inv_1 A Y VDD VSS SUB
XMN Y A VSS SUB sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
.ends hv_inv_1
