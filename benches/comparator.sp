* Sub-ADC comparator thresholds

.csparam period = {1/fclk}
.csparam supply = {vdd}
.csparam vref_source = {vref}

* Input common mode against the ladder's, moved with --at common_mode_shift=...
.param common_mode_shift = 0

* Supplies and references
vsupply vdd 0 {vdd}
vrefp refp_source 0 {vcm + vref/2}
rrefp refp_source refp 5
vrefn refn_source 0 {vcm - vref/2}
rrefn refn_source refn 5
vcommon vcm_source 0 {vcm + common_mode_shift}
rcommon vcm_source vcm 5

* Differential input
vinp inp_source vcm pwl(0 0 1 0)
rinp inp_source inp 50
vinn inn_source vcm pwl(0 0 1 0)
rinn inn_source inn 50

* Comparator clock
vclock clk_source 0 pulse(0 {vdd} {0.4725/fclk} 100p 100p {0.5275/fclk - 100p} {1/fclk})
rclock clk_source clk 100

* Ladder and comparators
xladder refp refn t3 t5 0 vdd 0 ladder
xhigh inp inn t5 t3 clk qh qhb vdd 0 comparator
xlow inp inn t3 t5 clk ql qlb vdd 0 comparator

* Logic loads
xloadqh qh_load qh vdd 0 sg13g2_inv_1
xloadqhb qhb_load qhb vdd 0 sg13g2_inv_1
xloadql ql_load ql vdd 0 sg13g2_inv_1
xloadqlb qlb_load qlb vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(inp) v(inn) v(refp) v(refn) v(clk) v(qh) v(ql) i(vrefp)

* Set the cycle timing
* Every run has three decisions. The first, at zero input, leaves qh low and
* ql high, the second tests the high threshold and the third the low one.
let edge1 = 1.4725*period
let edge2 = 2.4725*period
let step1 = period + 2n
let step1_end = period + 3n
let step2 = 2*period + 2n
let step2_end = 2*period + 3n
let stop = edge2 + 20n
let sense1 = edge1 - 1n
let sense2 = edge2 - 1n

* Read q where the reference switches close
let read1 = edge1 + 4n
let read2 = edge2 + 4n

* Open the search windows
* Every result that outlives a transient is made here, because a vector made
* after a transient belongs to that run's plot and is gone after the next one.
let below_high = vref_source/4 - 0.1
let above_high = vref_source/4 + 0.1
let below_low = -vref_source/4 - 0.1
let above_low = -vref_source/4 + 0.1
let pin_below_high = below_high
let pin_above_high = above_high
let pin_below_low = below_low
let pin_above_low = above_low
let failed = 0
let round = 0

* Bisect both thresholds
echo "comparator: bisecting both thresholds over +-100 mV"
repeat 11
  let high = (below_high + above_high)/2
  let low = (below_low + above_low)/2
  let pos_high = high/2
  let neg_high = -high/2
  let pos_low = low/2
  let neg_low = -low/2
  alter @vinp[pwl] = [ 0 0 $&step1 0 $&step1_end $&pos_high $&step2 $&pos_high $&step2_end $&pos_low $&stop $&pos_low ]
  alter @vinn[pwl] = [ 0 0 $&step1 0 $&step1_end $&neg_high $&step2 $&neg_high $&step2_end $&neg_low $&stop $&neg_low ]
  tran 50p $&stop 0 1n

  let vin = v(inp) - v(inn)
  let vref_now = v(refp) - v(refn)
  let qh_read = -1
  let ql_read = -1
  let vin_high = -1
  let vin_low = -1
  meas tran qh_read find v(qh) at=$&read1
  meas tran ql_read find v(ql) at=$&read2
  meas tran vin_high find vin at=$&sense1
  meas tran vin_low find vin at=$&sense2
  if qh_read < -0.5 | ql_read < -0.5 | vin_high = -1 | vin_low = -1
    let failed = 1
    break
  end

  if qh_read > supply/2
    let above_high = high
    let pin_above_high = vin_high
  else
    let below_high = high
    let pin_below_high = vin_high
  end
  if ql_read > supply/2
    let above_low = low
    let pin_above_low = vin_low
  else
    let below_low = low
    let pin_below_low = vin_low
  end
  let round = round + 1
  echo "round $&round: high $&high V gives qh $&qh_read, low $&low V gives ql $&ql_read"
end

* Measure the reference at the ladder pins
let window = sense1 - 20n
let vref_pins = -1
let ladder_current = 1
meas tran vref_pins find vref_now at=$&sense1
meas tran ladder_current avg i(vrefp) from=$&window to=$&sense1
if vref_pins < 0 | ladder_current > 0
  let failed = 1
end

* Report the thresholds
if failed = 0
  let threshold_high = (pin_below_high + pin_above_high)/2
  let threshold_low = (pin_below_low + pin_above_low)/2
  let threshold_high_error_mv = 1000*(threshold_high - vref_pins/4)
  let threshold_low_error_mv = 1000*(threshold_low + vref_pins/4)
  let ladder_ua = -1e6*ladder_current
  echo "threshold_high_error_mv = $&threshold_high_error_mv"
  echo "threshold_low_error_mv = $&threshold_low_error_mv"
  echo "ladder_ua = $&ladder_ua"
else
  echo "comparator: a measurement failed, no thresholds"
end

* Time the decision at 1 mV of overdrive
let high = (below_high + above_high)/2 + 1m
let low = (below_low + above_low)/2 - 1m
let pos_high = high/2
let neg_high = -high/2
let pos_low = low/2
let neg_low = -low/2
alter @vinp[pwl] = [ 0 0 $&step1 0 $&step1_end $&pos_high $&step2 $&pos_high $&step2_end $&pos_low $&stop $&pos_low ]
alter @vinn[pwl] = [ 0 0 $&step1 0 $&step1_end $&neg_high $&step2 $&neg_high $&step2_end $&neg_low $&stop $&neg_low ]
echo "comparator: decision time at 1 mV of overdrive"
tran 10p $&stop 0 1n

let half = supply/2
let delay_high = -1
let delay_low = -1
meas tran delay_high trig v(clk) val=$&half rise=2 targ v(qh) val=$&half td=$&sense1 rise=1
meas tran delay_low trig v(clk) val=$&half rise=3 targ v(ql) val=$&half td=$&sense2 fall=1
if delay_high > 0 & delay_low > 0
  let decision_ns = 1e9*delay_high
  if delay_low > delay_high
    let decision_ns = 1e9*delay_low
  end
  echo "decision_ns = $&decision_ns"
else
  echo "comparator: no decision within the cycle"
end
.endc

.end
