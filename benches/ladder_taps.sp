* Threshold ladder taps and standby current

.csparam supply = {vdd}
.csparam vref_source = {vref}
.csparam common = {vcm}

* drive the ladder from ideal references
vrefp refp 0 {vcm + vref/2}
vrefn refn 0 {vcm - vref/2}

* hold pd low
vpd pd 0 0
vpdb pdb 0 {vdd}

xladder refp refn t3 t5 pd pdb 0 ladder

.control
set num_threads=1

* Make every figure before the first analysis, because a vector made after one belongs to that
* run's plot and is gone after the next.
let failed = 0
let tap_error_mv = 0
let tap_common_mv = 0
let ladder_ua = 0
let ladder_off_ua = -1

* read the taps with the ladder on
echo "ladder_taps: operating point with pd low"
op
let tap_error_mv = 1000*((v(t5) - v(t3)) - vref_source/4)
let tap_common_mv = 1000*((v(t5) + v(t3))/2 - common)
let ladder_ua = -1e6*i(vrefp)
if not (ladder_ua > 0)
  let failed = 1
end

* power down, leaving the ladder nodes to their leakage
echo "ladder_taps: operating point with pd high"
alter vpd dc = $&supply
alter vpdb dc = 0
op
let ladder_off_ua = 1e6*(abs(i(vrefp)) + abs(i(vrefn)) + abs(i(vpd)) + abs(i(vpdb)))
if not (ladder_off_ua >= 0)
  let failed = 1
end

* print the figures
if failed = 0
  echo "tap_error_mv = $&tap_error_mv"
  echo "tap_common_mv = $&tap_common_mv"
  echo "ladder_ua = $&ladder_ua"
  echo "ladder_off_ua = $&ladder_off_ua"
else
  echo "ladder_taps: a measurement failed, no figures"
end
.endc

.end
