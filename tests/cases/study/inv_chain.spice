* Two hv_inv_1 in a chain on a 100 fF capacitor, and the same chain without it, for the study's energy hand check
.subckt inv_chain_c A Y VDD VSS
X1 A mid VDD VSS hv_inv_1
X2 mid Y VDD VSS hv_inv_1
C1 Y VSS 100f
.ends inv_chain_c

.subckt inv_chain A Y VDD VSS
X1 A mid VDD VSS hv_inv_1
X2 mid Y VDD VSS hv_inv_1
.ends inv_chain
