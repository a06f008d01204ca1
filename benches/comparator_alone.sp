* Comparator alone, threshold error against ideal taps

.csparam period = {1/fclk}
.csparam supply = {vdd}
.csparam vref_source = {vref}

* Supply and ideal thresholds at +Vref/4 differential
vsupply vdd 0 {vdd}
vthp thp 0 {vcm + vref/8}
vthn thn 0 {vcm - vref/8}
vcommon vcm 0 {vcm}

* Differential input
vinp inp_source vcm pwl(0 0 1 0)
rinp inp_source inp 50
vinn inn_source vcm pwl(0 0 1 0)
rinn inn_source inn 50

* Comparator clock, high from the fall of ph1e to the end of the cycle. The first edge comes
* early, because the first decision only clears q.
vclock clk_source 0 pulse(0 {vdd} 10n 100p 100p {0.5275/fclk - 100p} {1/fclk})
rclock clk_source clk 100

xcomparator inp inn thp thn clk q qb vdd 0 comparator

* Logic loads
xloadq q_load q vdd 0 sg13g2_inv_1
xloadqb qb_load qb vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(inp) v(inn) v(clk) v(q)

* Set the cycle timing
* The first decision, at zero input, leaves q low, the second tests the input.
let edge = 10n + period
let step = period + 2n
let step_end = period + 3n
let stop = edge + 20n
let sense = edge - 1n
let read = edge + 4n

* Open the search window
* Every result that outlives a transient is made here, because a vector made
* after a transient belongs to that run's plot and is gone after the next one.
let below = vref_source/4 - 0.1
let above = vref_source/4 + 0.1
let pin_below = below
let pin_above = above
let failed = 0
let round = 0

* Bisect the threshold
echo "comparator_alone: bisecting the threshold over +-100 mV"
repeat 11
  let level = (below + above)/2
  let pos = level/2
  let neg = -level/2
  alter @vinp[pwl] = [ 0 0 $&step 0 $&step_end $&pos $&stop $&pos ]
  alter @vinn[pwl] = [ 0 0 $&step 0 $&step_end $&neg $&stop $&neg ]
  tran 50p $&stop 0 1n

  let vin = v(inp) - v(inn)
  let q_read = -1
  let vin_pins = -1
  meas tran q_read find v(q) at=$&read
  meas tran vin_pins find vin at=$&sense
  if q_read < -0.5 | vin_pins = -1
    let failed = 1
    break
  end

  if q_read > supply/2
    let above = level
    let pin_above = vin_pins
  else
    let below = level
    let pin_below = vin_pins
  end
  let round = round + 1
  echo "round $&round: $&level V gives q $&q_read"
end

* Report the threshold
if failed = 0
  let threshold = (pin_below + pin_above)/2
  let threshold_error_mv = 1000*(threshold - vref_source/4)
  echo "threshold_error_mv = $&threshold_error_mv"
else
  echo "comparator_alone: a measurement failed, no threshold"
end

* Time the decision at 1 mV of overdrive
let level = (below + above)/2 + 1m
let pos = level/2
let neg = -level/2
alter @vinp[pwl] = [ 0 0 $&step 0 $&step_end $&pos $&stop $&pos ]
alter @vinn[pwl] = [ 0 0 $&step 0 $&step_end $&neg $&stop $&neg ]
echo "comparator_alone: decision time at 1 mV of overdrive"
tran 10p $&stop 0 1n

let half = supply/2
let delay = -1
meas tran delay trig v(clk) val=$&half rise=2 targ v(q) val=$&half td=$&sense rise=1
if delay > 0 & failed = 0
  let decision_ns = 1e9*delay
  echo "decision_ns = $&decision_ns"
else
  echo "comparator_alone: no decision within the cycle"
end
.endc

.end
