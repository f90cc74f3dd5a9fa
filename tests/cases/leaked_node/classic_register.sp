* classic nine-transistor TSPC register without keepers: X stored low, D falls after the edge, clock stopped high
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vsupply=1.08
.subckt classic Q D CLK VDD VSS
XMP1 a D VDD VDD sg13_lv_pmos w=0.9u l=0.13u
XMP2 X CLK a VDD sg13_lv_pmos w=0.9u l=0.13u
XMN1 X D VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP3 Y CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN2 Y X n2 VSS sg13_lv_nmos w=0.6u l=0.13u
XMN3 n2 CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP4 QB Y VDD VDD sg13_lv_pmos w=0.9u l=0.13u
XMN4 QB CLK n3 VSS sg13_lv_nmos w=0.6u l=0.13u
XMN5 n3 Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP5 Q QB VDD VDD sg13_lv_pmos w=0.9u l=0.13u
XMN6 Q QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends
vdd VDD 0 {vsupply}
vss VSS 0 0
* one rising edge with D high leaves X low and Y high, then D falls at 3 ns and CLK stays high
vclk CLK 0 pwl(0 0 1n 0 1.05n {vsupply})
vd D 0 pwl(0 {vsupply} 3n {vsupply} 3.05n 0)
xdut Q D CLK VDD VSS classic
.tran 0.01n 100u 0 0.2u
.control
set num_threads=1
run
meas tran x_start find v(xdut.X) at=5n
meas tran y_start find v(xdut.Y) at=5n
meas tran y_end find v(xdut.Y) at=100u
meas tran x_end find v(xdut.X) at=100u
meas tran q_start find v(Q) at=3n
meas tran q_end find v(Q) at=100u
meas tran y_half_time when v(xdut.Y)=0.54 fall=1
.endc
.end
