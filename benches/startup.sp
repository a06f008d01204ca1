* AURIS start-up from a supply ramp

.include ../spice/auris.spice
.include ../spice/load_stage.spice
.include fixture.spice
.include clocks.spice
.include trim_code.spice

* supplies ramped in one cycle with the clocks already running
vvdd vdd 0 pwl(0 0 {tsample} {vdd})
vvddl vddl 0 pwl(0 0 {tsample} {vdd})

* input of 0.3 V, so D = +1 and the residue is 0.1 V
vsrcp srcp 0 {vcm + 0.15}
vsrcn srcn 0 {vcm - 0.15}

.param forced=0
.param tsample={1/fclk}
* The limit of ten cycles and two more, so that a count at the limit is confirmed by three
* right cycles. A later start leaves no value.
.param tstop={12*tsample}

.tran 0.1n {tstop} 0 2n

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(refp) v(refn) v(dp) v(dm) v(ph1e) v(ph2e) v(vdd) v(vcm)
run
let vin = v(vinp) - v(vinn)
let vout = v(voutp) - v(voutn)
let vocm = (v(voutp) + v(voutn))/2
let vref = v(refp) - v(refn)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vin vout vocm vref v(dp) v(dm) v(ph1e) v(ph2e) v(vdd) v(vcm)
.endc
.end
