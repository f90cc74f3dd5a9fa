clad_tspcdiv2_1 keepers against the drivers that overwrite them, DC sweeps

* The caller writes corner.sp beside this deck. It holds the kit's MOS corner
* as .lib cornerMOSlv.lib mos_tt or mos_ss, .param supply and .temp.
.include corner.sp
.csparam supply = {supply}

* The stage fragments copy the schematic's device lines unchanged. Each gate
* node that closes a keeper loop is a port here, so the bench drives it.

.subckt stage1 X QB CLK XB VDD VSS
XMP1 a QB VDD VDD sg13_lv_pmos w=1.85u l=0.13u ng=1 m=1
XMP2 X CLK a VDD sg13_lv_pmos w=1.52u l=0.13u ng=1 m=1
XMN1 X QB VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
XMP13 k2 XB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP3 X QB k2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN2 X CLK k1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN4 k1 XB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt stage2 Y X CLK YB VDD VSS
XMP5 Y CLK VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XMN6 Y X n2a VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN8A n2a CLK VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMN8B Y CLK n2b VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN7 n2b YB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP7 p2 YB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP6 Y X p2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt stage3 QB Y CLK Q VDD VSS
XMP9 QB Y VDD VDD sg13_lv_pmos w=1.17u l=0.13u ng=1 m=1
XMN10 QB CLK n3a VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMN11A n3a Y VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMN11B QB Y n3b VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN12 n3b Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP11 p3 Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP10 QB CLK p3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt output Q QB VDD VSS
XMP12 Q QB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMN13 Q QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends

Vsupply vdd 0 {supply}

* X kept low by MN2-MN4, QB low, CLK falling
Xkeep_x x 0 clk_x vdd vdd 0 stage1
Vclk_x clk_x 0 {supply}

* X kept high by MP13-MP3, CLK high, QB rising
Xkeep_x_high x_high qb_x_high vdd 0 vdd 0 stage1
Vqb_x_high qb_x_high 0 0

* Y kept low by MN8B-MN7, X low, CLK falling
Xkeep_y_low y_low 0 clk_y_low vdd vdd 0 stage2
Vclk_y_low clk_y_low 0 {supply}

* Y kept high by MP7-MP6, CLK high, X rising
Xkeep_y_high y_high x_y_high vdd 0 vdd 0 stage2
Vx_y_high x_y_high 0 0

* QB kept high by MP11-MP10, Y high, CLK rising
Xkeep_qb_high qb_high vdd clk_qb_high 0 vdd 0 stage3
Vclk_qb_high clk_qb_high 0 0

* QB kept low by MN11B-MN12, CLK low, Y falling
Xkeep_qb_low qb_low y_qb_low 0 vdd vdd 0 stage3
Vy_qb_low y_qb_low 0 {supply}

* reference, the output inverter MP12/MN13
Xreference q_reference qb_reference vdd 0 output
Vqb_reference qb_reference 0 0

.control
set num_threads=1
let half = supply / 2

* Each margin runs from the switching level to the rail that the swept input
* settles at. A keeper that the driver could not overwrite would leave none.

dc vclk_x $&supply 0 -1m
meas dc keeper_x_clk_v when v(x)=$&half
let keeper_x_margin_v = keeper_x_clk_v
print keeper_x_margin_v

dc vqb_x_high 0 $&supply 1m
meas dc keeper_x_high_qb_v when v(x_high)=$&half
let keeper_x_high_margin_v = supply - keeper_x_high_qb_v
print keeper_x_high_margin_v

dc vclk_y_low $&supply 0 -1m
meas dc keeper_y_low_clk_v when v(y_low)=$&half
let keeper_y_low_margin_v = keeper_y_low_clk_v
print keeper_y_low_margin_v

dc vx_y_high 0 $&supply 1m
meas dc keeper_y_high_x_v when v(y_high)=$&half
let keeper_y_high_margin_v = supply - keeper_y_high_x_v
print keeper_y_high_margin_v

dc vclk_qb_high 0 $&supply 1m
meas dc keeper_qb_high_clk_v when v(qb_high)=$&half
let keeper_qb_high_margin_v = supply - keeper_qb_high_clk_v
print keeper_qb_high_margin_v

dc vy_qb_low $&supply 0 -1m
meas dc keeper_qb_low_y_v when v(qb_low)=$&half
let keeper_qb_low_margin_v = keeper_qb_low_y_v
print keeper_qb_low_margin_v

dc vqb_reference 0 $&supply 1m
meas dc inverter_threshold_v when v(q_reference)=$&half
.endc

.end
