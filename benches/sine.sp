* AURIS stage on full-scale sines

.include ../spice/auris.spice
.include ../spice/load_stage.spice
.include fixture.spice
.include clocks.spice
.include trim_code.spice

* supplies, the load stage on its own
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

* cycles: warm-up, 32 samples at 7 periods, a gap, 32 samples at 15 periods
* The warm-up is long because vcmi (rppd and decoupling MIM in the bias block) falls about
* 17 mV in the first cycles, while the common-mode loops converge, and takes about 3 us to
* recover at ss_cold. In a record that starts before it has recovered, the summing switches'
* resistance, and with it the input delay, drifts from sample to sample.
.param forced=0
.param tsample={1/fclk}
.param warm=16
.param gap=2
.param tstop={(warm + 32 + gap + 32)*tsample}

* full-scale sines, each coherent with its own 32 samples
* Each sine is phased as if it had started two cycles before its record. The change from one
* to the other is made in the hold phase of the last 7-period sample, where no input switch is
* on.
.param first={(warm - 2)*tsample}
.param second={(warm + 32 + gap - 2)*tsample}
.param change={(warm + 31.5)*tsample + 20n}
.param omega7={6.283185307179586*7*fclk/32}
.param omega15={6.283185307179586*15*fclk/32}
vchoice choice 0 pwl(0 1 {change} 1 {change + 1n} 0)
bsrcp srcp 0 v={vcm} + {vref/2}*(v(choice)*sin({omega7}*(time - {first}))
+ + (1 - v(choice))*sin({omega15}*(time - {second})))
bsrcn srcn 0 v={vcm} - {vref/2}*(v(choice)*sin({omega7}*(time - {first}))
+ + (1 - v(choice))*sin({omega15}*(time - {second})))

* The post reads the input between time points about 2 ns before the sampling instant. A 1 ns
* TMAX keeps that linear interpolation within 0.03 mV of the sine at the output.
.tran 0.1n {tstop} 0 1n

.control
* The stage has floating summing, bridge and CMFB nodes, so gmin and source stepping often
* fail. Go straight to a transient operating point with 1 ns steps and the clocks still, long
* enough for vcmi to settle (after 0.3 us it was still 65 mV low at ss_cold).
optran 0 0 0 1n 4u 0
save v(vinp) v(vinn) v(voutp) v(voutn) v(refp) v(refn) v(dp) v(dm) v(ph1e) v(ph2e) v(vdd)
run
let vin = v(vinp) - v(vinn)
let vout = v(voutp) - v(voutn)
let vref = v(refp) - v(refn)
set wr_singlescale
set wr_vecnames
wrdata sine.dat vin vout vref v(dp) v(dm) v(ph1e) v(ph2e) v(vdd)
.endc
.end
