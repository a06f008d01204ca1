* AURIS stage on a full-scale ramp and steps

.include ../spice/auris.spice
.include ../spice/load_stage.spice
.include fixture.spice
.include clocks.spice
.include input_stage.spice
.include trim_code.spice

* supplies, the load stage on its own
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

.param forced=0
.param tsample={1/fclk}
.param twarm={2*tsample}
.param tstop={twarm + 36*tsample}

.tran 0.1n {tstop} 0 2n

.control
* The stage has floating summing, bridge and CMFB nodes, so gmin and source stepping often
* fail. Go straight to a transient operating point with 1 ns steps. Its clocks stand still,
* so 0.3 us is enough, and the common-mode loops settle in the clocked warm-up.
optran 0 0 0 1n 0.3u 0
save v(vinp) v(vinn) v(voutp) v(voutn) v(refp) v(refn) v(dp) v(dm) v(ph1e) v(ph2e)
+ v(vdd) v(refp_src) v(refn_src) v(vcm_src) vvdd#branch vrefp#branch vrefn#branch vvcm#branch
run

* write the pins for the residue and power
let vin = v(vinp) - v(vinn)
let vout = v(voutp) - v(voutn)
let vocm = (v(voutp) + v(voutn))/2
let vref = v(refp) - v(refn)
let pvdd = -v(vdd)*vvdd#branch
let prefp = v(refp_src)*vrefp#branch
let prefn = v(refn_src)*vrefn#branch
let pvcm = v(vcm_src)*vvcm#branch
set wr_singlescale
set wr_vecnames
wrdata stage.dat vin vout vocm vref v(dp) v(dm) v(ph1e) v(ph2e) v(vdd) pvdd prefp prefn pvcm
.endc
.end
