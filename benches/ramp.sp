* AURIS static error on a full-scale ramp

.include ../spice/auris.spice
.include ../spice/load_stage.spice
.include fixture.spice
.include clocks.spice
.include input_ramp.spice
.include trim_code.spice

* supplies, the load stage on its own
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

* Eight samples of the stage's 32-sample ramp, clocked at fclk: 0, 5, 11, 12, 19, 20, 26 and
* 31, which hold both ends of the range and both sides of each threshold, where the static
* error peaks. The step testbench leaves at most 0.03 mV of a full-scale residue step
* unsettled at every corner, and every ramp sample steps by less, so settling adds at most that.
.param forced=0
.param tsample={1/fclk}
.param twarm={2*tsample}
.param tstop={twarm + 8*tsample}

.tran 0.1n {tstop} 0 2n

.control
* The stage has floating summing, bridge and CMFB nodes, so gmin and source stepping often
* fail. Go straight to a transient operating point with 1 ns steps and the clocks still.
* After 0.3 us vcmi is still up to 65 mV low at ss_cold and settles through the record, but
* with the input held at each sampling instant a 4 us operating point moved the residue,
* static, settling and power figures at ss_cold by less than 0.006 mV and 0.2 uW.
optran 0 0 0 1n 0.3u 0
run
set pins = ramp.dat
.include pins.spice
.endc
.end
