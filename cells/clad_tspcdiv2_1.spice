* clad_tspcdiv2_1: TSPC divide-by-2, QB fed back to the first stage, static at either clock level

.subckt clad_tspcdiv2_1 Q CLK VDD VSS
* stage 1, X is not QB while CLK is low
XMP1 a QB VDD VDD sg13_lv_pmos w=1.85u l=0.13u ng=1 m=1
XMP2 X CLK a VDD sg13_lv_pmos w=1.52u l=0.13u ng=1 m=1
XMN1 X QB VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
* keeper holding X high while CLK is high, until QB rises
XMP13 k2 XB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP3 X QB k2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* keeper holding X low while CLK is high
XMN2 X CLK k1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN4 k1 XB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP4 XB X VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN5 XB X VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* stage 2, Y precharged while CLK is low
XMP5 Y CLK VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XMN6 Y X n2a VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN8A n2a CLK VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
* keepers holding Y at either level while CLK is high
XMN8B Y CLK n2b VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN7 n2b YB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP7 p2 YB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP6 Y X p2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP8 YB Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN9 YB Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* stage 3, QB is not Y while CLK is high
XMP9 QB Y VDD VDD sg13_lv_pmos w=1.17u l=0.13u ng=1 m=1
XMN10 QB CLK n3a VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMN11A n3a Y VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
* keepers holding QB while CLK is low
XMN11B QB Y n3b VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN12 n3b Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP11 p3 Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP10 QB CLK p3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* output
XMP12 Q QB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMN13 Q QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends
