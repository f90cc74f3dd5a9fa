* clad_tspcdff_1 after extraction: X stored low, D falls after the edge, clock stopped high
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vsupply=1.08
.include ../../extracted/clad_tspcdff_1.spice
vdd VDD 0 {vsupply}
vss VSS 0 0
vclk CLK 0 pwl(0 0 1n 0 1.05n {vsupply})
vd D 0 pwl(0 {vsupply} 3n {vsupply} 3.05n 0)
xdut Q D CLK VDD VSS clad_tspcdff_1
.tran 0.01n 100u 0 0.2u
.control
set num_threads=1
run
meas tran x_start find v(xdut.x) at=5n
meas tran y_start find v(xdut.y) at=5n
meas tran q_start find v(Q) at=5n
meas tran x_end find v(xdut.x) at=100u
meas tran y_end find v(xdut.y) at=100u
meas tran q_end find v(Q) at=100u
meas tran x_max max v(xdut.x) from=10n to=100u
.endc
.end
