* probe_rows_3: template study, 3 inverters with their input contacts on 3 tracks
.subckt probe_rows_3 A0 Y0 A1 Y1 A2 Y2 VDD VSS
XMN0 Y0 A0 VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP0 Y0 A0 VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
XMN1 Y1 A1 VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP1 Y1 A1 VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
XMN2 Y2 A2 VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP2 Y2 A2 VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
.ends
