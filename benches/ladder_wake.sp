* Threshold ladder wake-up from power-down

.csparam vref_source = {vref}
.csparam common = {vcm}
.csparam release = 20n

* drive the ladder from ideal references
vrefp refp 0 {vcm + vref/2}
vrefn refn 0 {vcm - vref/2}

* release pd at 20 ns
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vpdb pdb 0 pwl(0 0 20n 0 20.1n {vdd})

xladder refp refn t3 t5 pd pdb 0 ladder

.control
set num_threads=1
save v(t3) v(t5)

* Start every node at 0 V, which is farther from the taps than any level that leakage leaves.
echo "ladder_wake: taps from 0 V, pd falls at 20 ns"
tran 0.1n 400n uic

* compare the tap pair and its common mode with the end of the run
let pair_mv = 1000*(v(t5) - v(t3))
let common_mv = 1000*(v(t5) + v(t3))/2
let last = length(pair_mv) - 1
let error_mv = abs(pair_mv - pair_mv[last]) + abs(common_mv - common_mv[last])
let settled = -1
meas tran settled when error_mv=0.1 cross=last
if settled > 0
  let wake_ns = 1e9*(settled - release)
  let end_error_mv = pair_mv[last] - 250*vref_source
  echo "wake_ns = $&wake_ns"
  echo "end_error_mv = $&end_error_mv"
else
  echo "ladder_wake: the taps never came within 0.1 mV"
end
.endc

.end
