* hv_fa_mirror_1: S = A ^ B ^ CI, CO = AB + CI(A + B); mirror adder core and
* an output inverter on each of its complement nodes con and sn
.subckt hv_fa_mirror_1 A B CI S CO VDD VSS
* carry, pull-up
XP1 x A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP2 x B VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP3 con CI x VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP4 w A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP5 con B w VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
* carry, pull-down
XN1 xn A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN2 xn B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN3 con CI xn VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN4 wn A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN5 con B wn VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
* sum, pull-up
XP6 z A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP7 z B VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP8 z CI VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP9 sn con z VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP10 u A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP11 v B u VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP12 sn CI v VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
* sum, pull-down
XN6 zn A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN7 zn B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN8 zn CI VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN9 sn con zn VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN10 un A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN11 vn B un VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN12 sn CI vn VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
* output inverters
XN13 CO con VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XP13 CO con VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1
XN14 S sn VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XP14 S sn VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
.ends
