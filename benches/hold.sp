* ${cell} held ${hold_us} us with CLK stopped ${clock}, D ${data} and Q ${stored}
.include ${header}
.include ${netlist}
${instance}
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(${clk_points})
vd d 0 pwl(${d_points})
.control
set num_threads=1
* Gear integration, because the trapezoidal rule rings by several mV on
* the held nets once the step has grown to 1 us.
option method=gear
tran ${step} ${stop} 0 ${max_step}
${measures}
.endc
.end
