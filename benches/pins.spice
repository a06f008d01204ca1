* Stage pins for the measurement scripts

* Included in the control section after a run, with the file named in the variable pins. The
* fixture saves every vector used here.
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
wrdata $pins vin vout vocm vref v(dp) v(dm) v(ph1e) v(ph2e) v(vdd) v(vcm) pvdd prefp prefn pvcm
