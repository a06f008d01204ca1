* AURIS static error on a slow full-scale ramp

.include ../spice/auris.spice
.include ../spice/load_stage.spice
.include fixture.spice
.include clocks.spice
.include input_ramp.spice
.include trim_code.spice

* supplies, the load stage on its own
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

* Clocked at fclk. The step testbench leaves at most 0.03 mV of a full-scale residue step
* unsettled at every corner, and every ramp sample steps by less, so settling adds at most that.
.param forced=0
.param tsample={1/fclk}
.param twarm={2*tsample}
.param tstop={twarm + 32*tsample}

.tran 0.1n {tstop} 0 2n

.control
* The stage has floating summing, bridge and CMFB nodes, so gmin and source stepping often
* fail. Go straight to a transient operating point with 1 ns steps. Its clocks stand still,
* so 0.3 us is enough, and the common-mode loops settle in the clocked warm-up.
optran 0 0 0 1n 0.3u 0
save v(vinp) v(vinn) v(voutp) v(voutn) v(refp) v(refn) v(dp) v(dm) v(ph1e) v(ph2e) v(vdd)
run
let vin = v(vinp) - v(vinn)
let vout = v(voutp) - v(voutn)
let vref = v(refp) - v(refn)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat vin vout vref v(dp) v(dm) v(ph1e) v(ph2e) v(vdd)
.endc
.end
