* clad_tspcdff_1 clock to Q at typ_1p20V_25C, CLK slew 10 ps into 1 fF
.include corner.sp
.include netlist.spice
vdd VDD 0 1.2
vss VSS 0 0
* a 10 ps slew between 20% and 80% of the swing is a 16.67 ps ramp
vclk CLK 0 pulse(0 1.2 1n 16.667p 16.667p 1.983n 4n)
vd D 0 pulse(0 1.2 2n 16.667p 16.667p 3.983n 8n)
xdut Q D CLK VDD VSS clad_tspcdff_1
cload Q 0 1f
.control
set num_threads=1
tran 1p 11n 0 2p
* edge 2 at 5 ns takes D high, edge 3 at 9 ns takes it low
meas tran rise_delay trig v(CLK) val=0.6 td=4.5n rise=1 targ v(Q) val=0.6 td=4.5n rise=1
meas tran fall_delay trig v(CLK) val=0.6 td=8.5n rise=1 targ v(Q) val=0.6 td=8.5n fall=1
.endc
.end
