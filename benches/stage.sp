* AURIS stage on full-scale steps and a ramp

.include ../spice/auris.spice
.include ../spice/load_stage.spice
.include fixture.spice
.include clocks.spice
.include input_stage.spice
.include trim_code.spice

* supplies, the load stage on its own
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

* Two warm-up cycles at -vref, then the step to +vref, the step back and the rest of the ramp.
* After one warm-up cycle the first step still read 0.027 mV off at tt.
.param forced=0
.param tsample={1/fclk}
.param twarm={2*tsample}
.param samples=32
.param tstop={twarm + samples*tsample}

* TMAX of 2 ns, which benches/crossings.toml lowers to 1 ns at ff, 1.32 V and -40 C, where the
* stage with the extracted ladder stopped with "timestep too small" at 4.5 us (design notes)
.param tmax=2n
.tran 0.1n {tstop} 0 {tmax}

* booster nodes and both comparator clock edges
.save v(xdut.bfn) v(xdut.bfp) v(xdut.bsn) v(xdut.bsp)
.save v(xdut.s1) v(xdut.s1b) v(xdut.s2) v(xdut.s2b)
.save v(xdut.v1n) v(xdut.v1p) v(xdut.xswitches.flip_n_bottom) v(xdut.xswitches.flip_n_control)
.save v(xdut.xswitches.flip_n_gate) v(xdut.xswitches.flip_n_top) v(xdut.xswitches.flip_p_bottom) v(xdut.xswitches.flip_p_control)
.save v(xdut.xswitches.flip_p_gate) v(xdut.xswitches.flip_p_top) v(xdut.xswitches.input_n_bottom) v(xdut.xswitches.input_n_control)
.save v(xdut.xswitches.input_n_gate) v(xdut.xswitches.input_n_top) v(xdut.xswitches.input_p_bottom) v(xdut.xswitches.input_p_control)
.save v(xdut.xswitches.input_p_gate) v(xdut.xswitches.input_p_top) v(xdut.xswitches.reset_first_bottom) v(xdut.xswitches.reset_first_control)
.save v(xdut.xswitches.reset_first_gate) v(xdut.xswitches.reset_first_top) v(xdut.xswitches.reset_out_bottom) v(xdut.xswitches.reset_out_control)
.save v(xdut.xswitches.reset_out_gate) v(xdut.xswitches.reset_out_top) v(xdut.s1e) v(xdut.clkc)

.control
* The stage has floating summing, bridge and CMFB nodes, so gmin and source stepping often
* fail. Go straight to a transient operating point with 1 ns steps and the clocks still.
* After 0.3 us vcmi is still up to 65 mV low at ss_cold and settles through the record, but
* with the input held at each sampling instant a 4 us operating point moved the residue,
* static, settling and power figures at ss_cold by less than 0.006 mV and 0.2 uW.
optran 0 0 0 1n 0.3u 0
run
set pins = stage.dat
.include pins.spice

* booster nodes and clock edges for the stress and order figures
wrdata stage_nodes.dat v(vdd) v(vinp) v(vinn) v(voutp) v(voutn) v(ph1e) v(xdut.bfn) v(xdut.bfp) v(xdut.bsn) v(xdut.bsp) v(xdut.s1) v(xdut.s1b) v(xdut.s2) v(xdut.s2b) v(xdut.v1n) v(xdut.v1p) v(xdut.xswitches.flip_n_bottom) v(xdut.xswitches.flip_n_control) v(xdut.xswitches.flip_n_gate) v(xdut.xswitches.flip_n_top) v(xdut.xswitches.flip_p_bottom) v(xdut.xswitches.flip_p_control) v(xdut.xswitches.flip_p_gate) v(xdut.xswitches.flip_p_top) v(xdut.xswitches.input_n_bottom) v(xdut.xswitches.input_n_control) v(xdut.xswitches.input_n_gate) v(xdut.xswitches.input_n_top) v(xdut.xswitches.input_p_bottom) v(xdut.xswitches.input_p_control) v(xdut.xswitches.input_p_gate) v(xdut.xswitches.input_p_top) v(xdut.xswitches.reset_first_bottom) v(xdut.xswitches.reset_first_control) v(xdut.xswitches.reset_first_gate) v(xdut.xswitches.reset_first_top) v(xdut.xswitches.reset_out_bottom) v(xdut.xswitches.reset_out_control) v(xdut.xswitches.reset_out_gate) v(xdut.xswitches.reset_out_top) v(xdut.s1e) v(xdut.clkc)
.endc
.end
