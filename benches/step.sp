* AURIS settling on a full-scale step

.include ../spice/auris.spice
.include ../spice/load_stage.spice
.include fixture.spice
.include clocks_step.spice
.include input_step.spice
.include trim_code.spice

* supplies, the load stage on its own
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

.param forced=0
.param stretch=1
.param tsample={1/fclk}
.param twarm={3*tsample}
.csparam tfast={twarm + tsample + 2n}
.csparam tsettled={twarm + 10*tsample}

.control
* The stage has floating summing, bridge and CMFB nodes, so gmin and source stepping often
* fail. Go straight to a transient operating point with 1 ns steps.
optran 0 0 0 1n 2u 0
save v(vinp) v(vinn) v(voutp) v(voutn) v(refp) v(refn) v(dp) v(dm) v(ph1e) v(ph2e) v(vdd)
set wr_singlescale
set wr_vecnames

* clocked at fclk
tran 0.1n $&tfast 0 2n
let vin = v(vinp) - v(vinn)
let vout = v(voutp) - v(voutn)
let vref = v(refp) - v(refn)
wrdata step_fast.dat vin vout vref v(dp) v(dm) v(ph1e) v(ph2e) v(vdd)

* measured cycle ten times longer, tracking included
alterparam stretch=10
reset
tran 0.1n $&tsettled 0 2n
let vin = v(vinp) - v(vinn)
let vout = v(voutp) - v(voutn)
let vref = v(refp) - v(refn)
wrdata step_settled.dat vin vout vref v(dp) v(dm) v(ph1e) v(ph2e) v(vdd)
.endc
.end
