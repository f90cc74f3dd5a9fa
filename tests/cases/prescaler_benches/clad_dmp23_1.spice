* clad_dmp23_1 as an extracted netlist gives it: nets in lower case, numbered devices and wiring capacitors
.subckt clad_dmp23_1 Q CLK MC VDD VSS
X0 c1 s VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X1 c1 MC VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X2 x1 CLK c1 VDD sg13_lv_pmos w=1.5u l=0.13u
X3 x1 MC m1 VSS sg13_lv_nmos w=0.6u l=0.13u
X4 m1 s VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X5 x1 xb1 c1 VDD sg13_lv_pmos w=0.45u l=0.13u
X6 x1 CLK k1 VSS sg13_lv_nmos w=0.15u l=0.13u
X7 k1 xb1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X8 xb1 x1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X9 xb1 x1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X10 y1 CLK VDD VDD sg13_lv_pmos w=0.46u l=0.13u
X11 y1 x1 n2a VSS sg13_lv_nmos w=0.6u l=0.13u
X12 n2a CLK VSS VSS sg13_lv_nmos w=0.78u l=0.13u
X13 y1 CLK n2b VSS sg13_lv_nmos w=0.15u l=0.13u
X14 n2b yb1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X15 p2 yb1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X16 y1 x1 p2 VDD sg13_lv_pmos w=0.15u l=0.13u
X17 yb1 y1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X18 yb1 y1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X19 ab y1 VDD VDD sg13_lv_pmos w=1.17u l=0.13u
X20 ab CLK n3a VSS sg13_lv_nmos w=0.78u l=0.13u
X21 n3a y1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
X22 ab y1 n3b VSS sg13_lv_nmos w=0.15u l=0.13u
X23 n3b a VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X24 p3 a VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X25 ab CLK p3 VDD sg13_lv_pmos w=0.15u l=0.13u
X26 a ab VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X27 a ab VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X28 c2 ab VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X29 c2 qb VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X30 x2 CLK c2 VDD sg13_lv_pmos w=1.5u l=0.13u
X31 x2 ab m2 VSS sg13_lv_nmos w=0.6u l=0.13u
X32 m2 qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X33 x2 xb2 c2 VDD sg13_lv_pmos w=0.45u l=0.13u
X34 x2 CLK k2 VSS sg13_lv_nmos w=0.15u l=0.13u
X35 k2 xb2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X36 xb2 x2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X37 xb2 x2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X38 y2 CLK VDD VDD sg13_lv_pmos w=0.46u l=0.13u
X39 y2 x2 n4a VSS sg13_lv_nmos w=0.6u l=0.13u
X40 n4a CLK VSS VSS sg13_lv_nmos w=0.78u l=0.13u
X41 y2 CLK n4b VSS sg13_lv_nmos w=0.15u l=0.13u
X42 n4b yb2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X43 p4 yb2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X44 y2 x2 p4 VDD sg13_lv_pmos w=0.15u l=0.13u
X45 yb2 y2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X46 yb2 y2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X47 qb y2 VDD VDD sg13_lv_pmos w=1.17u l=0.13u
X48 qb CLK n5a VSS sg13_lv_nmos w=0.78u l=0.13u
X49 n5a y2 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
X50 qb y2 n5b VSS sg13_lv_nmos w=0.15u l=0.13u
X51 n5b Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X52 p5 Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X53 qb CLK p5 VDD sg13_lv_pmos w=0.15u l=0.13u
X54 s qb VDD VDD sg13_lv_pmos w=1.5u l=0.13u
X55 s qb VSS VSS sg13_lv_nmos w=1.0u l=0.13u
X56 Q qb VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X57 Q qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
C0 x1 VSS 0.41f
C1 y1 VSS 0.33f
C2 ab CLK 0.12f
C3 a VSS 0.27f
C4 x2 VSS 0.44f
C5 y2 VSS 0.31f
C6 qb VSS 0.52f
C7 s x1 0.08f
C8 Q VSS 0.36f
.ends
