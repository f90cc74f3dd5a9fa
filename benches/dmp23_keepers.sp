clad_dmp23_1 keepers against the drivers that overwrite them, DC sweeps

* The caller writes corner.sp beside this deck. It holds the kit's MOS corner
* as .lib cornerMOSlv.lib mos_tt or mos_ss, .param supply and .temp.
.include corner.sp
.csparam supply = {supply}

* The stage fragments copy the schematic's device lines unchanged. Each gate
* node that closes a keeper loop is a port here, so the bench drives it.

.subckt register1_stage1 X1 MC S CLK XB1 VDD VSS
XMP1S c1 S VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP1M c1 MC VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP2 X1 CLK c1 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN1M X1 MC m1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN1S m1 S VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP3 X1 XB1 c1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN2 X1 CLK k1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN4 k1 XB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt register1_stage2 Y1 X1 CLK YB1 VDD VSS
XMP5 Y1 CLK VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XMN6 Y1 X1 n2a VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN8A n2a CLK VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMN8B Y1 CLK n2b VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN7 n2b YB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP7 p2 YB1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP6 Y1 X1 p2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt register1_stage3 AB Y1 CLK A VDD VSS
XMP9 AB Y1 VDD VDD sg13_lv_pmos w=1.17u l=0.13u ng=1 m=1
XMN10 AB CLK n3a VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMN11A n3a Y1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMN11B AB Y1 n3b VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN12 n3b A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP11 p3 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP10 AB CLK p3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt register2_stage1 X2 AB QB CLK XB2 VDD VSS
XMP21A c2 AB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP21B c2 QB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP22 X2 CLK c2 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN21A X2 AB m2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN21B m2 QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP23 X2 XB2 c2 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN22 X2 CLK k2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN24 k2 XB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt register2_stage2 Y2 X2 CLK YB2 VDD VSS
XMP25 Y2 CLK VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XMN26 Y2 X2 n4a VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN28A n4a CLK VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMN28B Y2 CLK n4b VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN27 n4b YB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP27 p4 YB2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP26 Y2 X2 p4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt register2_stage3 QB Y2 CLK Q VDD VSS
XMP29 QB Y2 VDD VDD sg13_lv_pmos w=1.17u l=0.13u ng=1 m=1
XMN30 QB CLK n5a VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMN31A n5a Y2 VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMN31B QB Y2 n5b VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN32 n5b Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP31 p5 Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP30 QB CLK p5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt output Q QB VDD VSS
XMP32 Q QB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMN34 Q QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends

Vsupply vdd 0 {supply}

* Each fragment has one instance, and the control section sets its held
* inputs with alter before each sweep. A DC sweep evaluates every device of
* the deck, so one instance per case, as in the divider's deck, took more
* than twice as long here. An alter lasts into the later cases, so each case
* sets every held input of its instance.

* register 1
Xregister1_stage1 x1 mc1 s1 clk_x1 xb1 vdd 0 register1_stage1
Vmc1 mc1 0 0
Vs1 s1 0 0
Vclk_x1 clk_x1 0 0
Vxb1 xb1 0 0
Xregister1_stage2 y1 x_y1 clk_y1 yb1 vdd 0 register1_stage2
Vx_y1 x_y1 0 0
Vclk_y1 clk_y1 0 0
Vyb1 yb1 0 0
Xregister1_stage3 ab y_ab clk_ab a vdd 0 register1_stage3
Vy_ab y_ab 0 0
Vclk_ab clk_ab 0 0
Va a 0 0

* register 2
Xregister2_stage1 x2 ab_x2 qb_x2 clk_x2 xb2 vdd 0 register2_stage1
Vab_x2 ab_x2 0 0
Vqb_x2 qb_x2 0 0
Vclk_x2 clk_x2 0 0
Vxb2 xb2 0 0
Xregister2_stage2 y2 x_y2 clk_y2 yb2 vdd 0 register2_stage2
Vx_y2 x_y2 0 0
Vclk_y2 clk_y2 0 0
Vyb2 yb2 0 0
Xregister2_stage3 qb y_qb clk_qb q vdd 0 register2_stage3
Vy_qb y_qb 0 0
Vclk_qb clk_qb 0 0
Vq q 0 0

* reference, the output inverter MP32/MN34
Xreference q_reference qb_reference vdd 0 output
Vqb_reference qb_reference 0 0

.control
set num_threads=1
let half = supply / 2

* Each margin runs from the switching level to the rail that the swept input
* settles at. A keeper that the driver could not overwrite would leave none.

* Only one input of a first stage is low in the X low cases, because a single
* pull-up device is the weaker network. In the X high cases the other input is
* already high, so the keeper runs through the pull-up device of the rising
* input alone. Both orders are run, since either input can arrive last.

* X1 kept low by MN2-MN4, MC low and S high, CLK falling
alter vmc1 dc = 0
alter vs1 dc = supply
alter vxb1 dc = supply
dc vclk_x1 $&supply 0 -1m
meas dc keeper_x1_low_mc_clk_v when v(x1)=$&half
let keeper_x1_low_mc_margin_v = keeper_x1_low_mc_clk_v
print keeper_x1_low_mc_margin_v

* X1 kept low by MN2-MN4, S low and MC high, CLK falling
alter vmc1 dc = supply
alter vs1 dc = 0
alter vxb1 dc = supply
dc vclk_x1 $&supply 0 -1m
meas dc keeper_x1_low_s_clk_v when v(x1)=$&half
let keeper_x1_low_s_margin_v = keeper_x1_low_s_clk_v
print keeper_x1_low_s_margin_v

* X1 kept high by MP1S-MP3, CLK and MC high, S rising
alter vmc1 dc = supply
alter vclk_x1 dc = supply
alter vxb1 dc = 0
dc vs1 0 $&supply 1m
meas dc keeper_x1_high_s_v when v(x1)=$&half
let keeper_x1_high_s_margin_v = supply - keeper_x1_high_s_v
print keeper_x1_high_s_margin_v

* X1 kept high by MP1M-MP3, CLK and S high, MC rising
alter vs1 dc = supply
alter vclk_x1 dc = supply
alter vxb1 dc = 0
dc vmc1 0 $&supply 1m
meas dc keeper_x1_high_mc_v when v(x1)=$&half
let keeper_x1_high_mc_margin_v = supply - keeper_x1_high_mc_v
print keeper_x1_high_mc_margin_v

* Y1 kept low by MN8B-MN7, X1 low, CLK falling
alter vx_y1 dc = 0
alter vyb1 dc = supply
dc vclk_y1 $&supply 0 -1m
meas dc keeper_y1_low_clk_v when v(y1)=$&half
let keeper_y1_low_margin_v = keeper_y1_low_clk_v
print keeper_y1_low_margin_v

* Y1 kept high by MP7-MP6, CLK high, X1 rising
alter vclk_y1 dc = supply
alter vyb1 dc = 0
dc vx_y1 0 $&supply 1m
meas dc keeper_y1_high_x_v when v(y1)=$&half
let keeper_y1_high_margin_v = supply - keeper_y1_high_x_v
print keeper_y1_high_margin_v

* AB kept high by MP11-MP10, Y1 high and A low, CLK rising
alter vy_ab dc = supply
alter va dc = 0
dc vclk_ab 0 $&supply 1m
meas dc keeper_ab_high_clk_v when v(ab)=$&half
let keeper_ab_high_margin_v = supply - keeper_ab_high_clk_v
print keeper_ab_high_margin_v

* AB kept low by MN11B-MN12, CLK low and A high, Y1 falling
alter vclk_ab dc = 0
alter va dc = supply
dc vy_ab $&supply 0 -1m
meas dc keeper_ab_low_y_v when v(ab)=$&half
let keeper_ab_low_margin_v = keeper_ab_low_y_v
print keeper_ab_low_margin_v

* X2 kept low by MN22-MN24, AB low and QB high, CLK falling
alter vab_x2 dc = 0
alter vqb_x2 dc = supply
alter vxb2 dc = supply
dc vclk_x2 $&supply 0 -1m
meas dc keeper_x2_low_ab_clk_v when v(x2)=$&half
let keeper_x2_low_ab_margin_v = keeper_x2_low_ab_clk_v
print keeper_x2_low_ab_margin_v

* X2 kept low by MN22-MN24, QB low and AB high, CLK falling
alter vab_x2 dc = supply
alter vqb_x2 dc = 0
alter vxb2 dc = supply
dc vclk_x2 $&supply 0 -1m
meas dc keeper_x2_low_qb_clk_v when v(x2)=$&half
let keeper_x2_low_qb_margin_v = keeper_x2_low_qb_clk_v
print keeper_x2_low_qb_margin_v

* X2 kept high by MP21B-MP23, CLK and AB high, QB rising
alter vab_x2 dc = supply
alter vclk_x2 dc = supply
alter vxb2 dc = 0
dc vqb_x2 0 $&supply 1m
meas dc keeper_x2_high_qb_v when v(x2)=$&half
let keeper_x2_high_qb_margin_v = supply - keeper_x2_high_qb_v
print keeper_x2_high_qb_margin_v

* X2 kept high by MP21A-MP23, CLK and QB high, AB rising
alter vqb_x2 dc = supply
alter vclk_x2 dc = supply
alter vxb2 dc = 0
dc vab_x2 0 $&supply 1m
meas dc keeper_x2_high_ab_v when v(x2)=$&half
let keeper_x2_high_ab_margin_v = supply - keeper_x2_high_ab_v
print keeper_x2_high_ab_margin_v

* Y2 kept low by MN28B-MN27, X2 low, CLK falling
alter vx_y2 dc = 0
alter vyb2 dc = supply
dc vclk_y2 $&supply 0 -1m
meas dc keeper_y2_low_clk_v when v(y2)=$&half
let keeper_y2_low_margin_v = keeper_y2_low_clk_v
print keeper_y2_low_margin_v

* Y2 kept high by MP27-MP26, CLK high, X2 rising
alter vclk_y2 dc = supply
alter vyb2 dc = 0
dc vx_y2 0 $&supply 1m
meas dc keeper_y2_high_x_v when v(y2)=$&half
let keeper_y2_high_margin_v = supply - keeper_y2_high_x_v
print keeper_y2_high_margin_v

* QB kept high by MP31-MP30, Y2 high and Q low, CLK rising
alter vy_qb dc = supply
alter vq dc = 0
dc vclk_qb 0 $&supply 1m
meas dc keeper_qb_high_clk_v when v(qb)=$&half
let keeper_qb_high_margin_v = supply - keeper_qb_high_clk_v
print keeper_qb_high_margin_v

* QB kept low by MN31B-MN32, CLK low and Q high, Y2 falling
alter vclk_qb dc = 0
alter vq dc = supply
dc vy_qb $&supply 0 -1m
meas dc keeper_qb_low_y_v when v(qb)=$&half
let keeper_qb_low_margin_v = keeper_qb_low_y_v
print keeper_qb_low_margin_v

dc vqb_reference 0 $&supply 1m
meas dc inverter_threshold_v when v(q_reference)=$&half
.endc

.end
