* Unbuffered carry core for the quiet-pin bench: CO is a two-transistor
* multiplexer selected by xn = XNOR(A, CI), and its PMOS passes pin B itself
.subckt quiet_mux_core A B CI S CO VDD VSS
* input complements
XIA A an VDD VSS hv_inv_1
XIB B bn VDD VSS hv_inv_1
XIC CI cn VDD VSS hv_inv_1
* x = A ^ CI
XP1 p1 A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP2 p1 CI VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP3 x an p1 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP4 x cn p1 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XN1 x A m1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN2 m1 CI VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN3 x an m2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN4 m2 cn VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XIX x xn VDD VSS hv_inv_1
* carry: B where A and CI differ, else A
XPC CO xn B VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XNC CO xn A VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
* S = x ^ B
XP5 p2 x VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP6 p2 B VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP7 S xn p2 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP8 S bn p2 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XN5 S x m3 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN6 m3 B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN7 S xn m4 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN8 m4 bn VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends quiet_mux_core
