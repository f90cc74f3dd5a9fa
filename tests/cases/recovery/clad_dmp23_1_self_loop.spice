* deliberate test bug: clad_dmp23_1 with register 2's stage 1 also pulled low by A and S, so that state 11 maps to itself while MC is high

.subckt clad_dmp23_1 Q CLK MC VDD VSS
* register 1, stage 1: X1 is not S and MC while CLK is low
XMP1S c1 S VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP1M c1 MC VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP2 X1 CLK c1 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN1M X1 MC m1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN1S m1 S VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* keeper holding X1 high while CLK is high, until S and MC are both high
XMP3 X1 XB1 c1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* keeper holding X1 low while CLK is high
XMN2 X1 CLK k1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN4 k1 XB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP4 XB1 X1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN5 XB1 X1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* register 1, stage 2: Y1 precharged while CLK is low
XMP5 Y1 CLK VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XMN6 Y1 X1 n2a VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN8A n2a CLK VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMN8B Y1 CLK n2b VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN7 n2b YB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP7 p2 YB1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP6 Y1 X1 p2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP8 YB1 Y1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN9 YB1 Y1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* register 1, stage 3: AB is not Y1 while CLK is high
XMP9 AB Y1 VDD VDD sg13_lv_pmos w=1.17u l=0.13u ng=1 m=1
XMN10 AB CLK n3a VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMN11A n3a Y1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMN11B AB Y1 n3b VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN12 n3b A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP11 p3 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP10 AB CLK p3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP12 A AB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN13 A AB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* register 2, stage 1: X2 is not (AB and QB, or A and S) while CLK is low
* deliberate test bug: the A and S pull-down makes state 11 map to itself while MC is high
XMP21C up2a A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP21B c2 QB up2a VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP21A c2 AB up2b VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP21D up2b S VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP22 X2 CLK c2 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN21A X2 AB m2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN21B m2 QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN21D X2 S down2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN21C down2 A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* keeper holding X2 high while CLK is high, until either pull-down conducts
XMP23 X2 XB2 c2 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* keeper holding X2 low while CLK is high
XMN22 X2 CLK k2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN24 k2 XB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP24 XB2 X2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN25 XB2 X2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* register 2, stage 2
XMP25 Y2 CLK VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XMN26 Y2 X2 n4a VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN28A n4a CLK VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMN28B Y2 CLK n4b VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN27 n4b YB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP27 p4 YB2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP26 Y2 X2 p4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP28 YB2 Y2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN29 YB2 Y2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* register 2, stage 3: QB is not Y2 while CLK is high
XMP29 QB Y2 VDD VDD sg13_lv_pmos w=1.17u l=0.13u ng=1 m=1
XMN30 QB CLK n5a VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMN31A n5a Y2 VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMN31B QB Y2 n5b VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN32 n5b Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP31 p5 Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP30 QB CLK p5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* S feeds register 1 apart from the output, so that the load on Q does not slow the mode gate
XMP33 S QB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN33 S QB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
* output
XMP32 Q QB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMN34 Q QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends
