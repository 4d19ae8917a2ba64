* probe_rows_2: template study, 2 inverters with their input contacts on 2 tracks
.subckt probe_rows_2 A0 Y0 A1 Y1 VDD VSS
XMN0 Y0 A0 VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP0 Y0 A0 VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
XMN1 Y1 A1 VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP1 Y1 A1 VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
.ends
