* the flip-flop, the kit flip-flop and the divider, cut down to what the netlist reader sees
.subckt clad_tspcdff_1 Q D CLK VDD VSS
X0 x D VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X1 xb x VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X2 y x VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X3 yb y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X4 qb y VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X5 Q qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
X0 net1 D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 Q net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt clad_tspcdiv2_1 Q CLK VDD VSS
X0 a qb VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X1 x CLK a VDD sg13_lv_pmos w=0.9u l=0.13u
X2 x qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X3 k1 xb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X4 xb x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X5 y x n2a VSS sg13_lv_nmos w=0.6u l=0.13u
X6 yb y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X7 qb y VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X8 qb Q n3a VSS
+ sg13_lv_nmos w=0.15u l=0.13u
X9 Q qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X10 n2a yb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Cw0 n2a VSS 0.1f
.ends
