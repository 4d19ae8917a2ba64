* An NMOS passes A with its gate held at 1.8 V into a 1 Mohm bleed, so a 1 at Y stays under half of VDD; the study's never-crossing case
.subckt nmos_pass A Y VDD VSS
VG gate VSS 1.8
XP A gate Y VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
RB Y VSS 1meg
.ends nmos_pass
