* template frame with one full-width device per band

.subckt clad_frame_4 A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
XMP1 Y A VDD VDD sg13_lv_pmos w=1.85u l=0.13u ng=1 m=1
.ends
