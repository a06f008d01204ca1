* AURIS stage on full-scale sines

.include ../spice/auris.spice
.include ../spice/load_stage.spice
.include fixture.spice
.include clocks.spice
.include trim_code.spice

* supplies, the load stage on its own
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

.param forced=0
.param tsample={1/fclk}
.param twarm={2*tsample}
.param tstop={twarm + 32*tsample}

* full-scale sine, coherent with 32 samples
.param periods=7
vsrcp srcp 0 sin({vcm} {vref/2} {periods*fclk/32})
vsrcn srcn 0 sin({vcm} {-vref/2} {periods*fclk/32})

.tran 0.1n {tstop} 0 2n

.control
* The stage has floating summing, bridge and CMFB nodes, so gmin and source stepping often
* fail. Go straight to a transient operating point with 1 ns steps.
optran 0 0 0 1n 0.3u 0
save v(vinp) v(vinn) v(voutp) v(voutn) v(refp) v(refn) v(dp) v(dm) v(ph1e) v(ph2e) v(vdd)
set wr_singlescale
set wr_vecnames

* 7 periods in the record, near 1.1 MHz at 5 MS/s
run
let vin = v(vinp) - v(vinn)
let vout = v(voutp) - v(voutn)
let vref = v(refp) - v(refn)
wrdata sine_7.dat vin vout vref v(dp) v(dm) v(ph1e) v(ph2e) v(vdd)
destroy

* 15 periods in the record, near 2.3 MHz
alterparam periods=15
reset
run
let vin = v(vinp) - v(vinn)
let vout = v(voutp) - v(voutn)
let vref = v(refp) - v(refn)
wrdata sine_15.dat vin vout vref v(dp) v(dm) v(ph1e) v(ph2e) v(vdd)
.endc
.end
