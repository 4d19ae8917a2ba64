* A PMOS passes A, a 0 included, into a restoring hv_inv_1, for the study's two-period energy check
.subckt pmos_pass A Y VDD VSS
XP A VSS mid VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
X1 mid Y VDD VSS hv_inv_1
.ends pmos_pass
