* clad_tspcdff_1: positive-edge TSPC D flip-flop, static at either clock level

.subckt clad_tspcdff_1 Q D CLK VDD VSS
* stage 1, X is not D while CLK is low
XMP1A a D VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMP2 X CLK a VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMP1B b D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP3 X Y b VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN1 X D VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* keeper holding X low while CLK and Y are high
XMN2 X CLK k1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN3 k1 Y k2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN4 k2 XB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP4 XB X VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN5 XB X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* stage 2, Y precharged while CLK is low
XMP5 Y CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN6 Y X n2a VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN8A n2a CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* keepers holding Y at either level while CLK is high
XMN8B Y CLK n2b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN7 n2b YB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP7 p2 YB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP6 Y X p2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP8 YB Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN9 YB Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* stage 3, QB is not Y while CLK is high
XMP9 QB Y VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
* MN14 opens the stack while X is high, so QB does not dip before Y has fallen
XMN10 QB CLK n3a VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN11A n3a Y n3c VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN14 n3c XB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* keepers holding QB while CLK is low
XMN12 QB Q n3b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN11B n3b Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP11 p3 Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP10 QB CLK p3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* output
XMP12 Q QB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMN13 Q QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends
