* fa_mux10_raw: multiplexer adder of the study's network search, five
* two-transistor multiplexers and no supply connection. VDD and VSS bias the
* bulks only, and the cell misses vectors by design.
.subckt fa_mux10_raw A B CI S CO VDD VSS
* x = A ? m : CI
XN1 x A m VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XP1 x A CI VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
* xn = A ? CI : B
XN2 xn A CI VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XP2 xn A B VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
* m = CI ? B : A
XN3 m CI B VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XP3 m CI A VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
* S = B ? xn : x
XN4 S B xn VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XP4 S B x VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
* CO = x ? B : A
XN5 CO x B VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XP5 CO x A VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
.ends
