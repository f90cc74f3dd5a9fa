* clad_tspcdff_1 schematic, Q holding 0 with D low through rising clock edges
.include corner.sp
.include schematic.spice
vdd VDD 0 {supply}
vss VSS 0 0
vclk CLK 0 pulse(0 {supply} 1n 50p 50p 0.95n 2n)
vd D 0 0
xdut Q D CLK VDD VSS clad_tspcdff_1
cl Q 0 1f
.ic v(xdut.QB)={supply} v(Q)=0
.tran 1p 10n
.control
set num_threads=1
run
meas tran qb_min min v(xdut.QB) from=4n to=10n
meas tran q_max max v(Q) from=4n to=10n
.endc
.end
