* resistor frame with a long mirror gate in its NMOS chain and an rhigh resistor in each band

.subckt clad_resistor_frame_14 A Y VDD VSS
XMN2 B B VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
XMN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR1 VDD Y VDD rhigh w=0.5e-6 l=3e-6
XR2 Y B VSS rhigh w=0.5e-6 l=2e-6
.ends
