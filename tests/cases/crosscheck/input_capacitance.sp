* clad_tspcdff_1 input capacitance from small-signal runs across the swing at typ_1p20V_25C
.include corner.sp
.include netlist.spice
vdd VDD 0 1.2
vss VSS 0 0
vclk CLK 0 dc 0 ac 0
vd D 0 dc 0 ac 0
xdut Q D CLK VDD VSS clad_tspcdff_1
.control
set num_threads=1
* Each pin is swept from rail to rail in 20 mV steps with the other pin at
* each rail, and each capacitance is printed for the caller to average. The
* fine step catches the peak where the first stage switches.
foreach other 0 1.2
  alter vclk dc = $other
  alter vd ac = 1
  let bias = 0
  while bias < 1.2005
    alter vd dc = $&bias
    ac lin 1 1meg 1meg
    let c_d = -imag(i(vd)) / (2 * pi * 1e6)
    print c_d
    let bias = bias + 0.02
  end
  alter vd ac = 0
  alter vd dc = $other
  alter vclk ac = 1
  let bias = 0
  while bias < 1.2005
    alter vclk dc = $&bias
    ac lin 1 1meg 1meg
    let c_clk = -imag(i(vclk)) / (2 * pi * 1e6)
    print c_clk
    let bias = bias + 0.02
  end
  alter vclk ac = 0
end
.endc
.end
