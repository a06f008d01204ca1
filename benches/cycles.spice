* Start-up cycles of one run

* Included in the control section of the start-up and wake-up testbenches, after each run's own
* settings, with $start naming its record. Each cycle pauses 2 ns before ph2e falls, where the
* breakpoint of that fall bounds the last step, and is judged there as the script does: output
* common mode within 10 mV of vcm, D defined, and the residue within the 1.95 mV budget of
* 2 vin - D vref at the pins.
reset
let cycle = 1
let rightolder = 0
let rightold = 0
let tstop = cycles*tsample
let pause = tsample - 7.5n
delete all
stop when time > $&pause
tran 0.1n $&tstop 0 2n

* judge each cycle and stop after three right ones
while cycle <= cycles
  let last = length(time) - 1
  let now = v(voutp)[last] - v(voutn)[last]
  let common = (v(voutp)[last] + v(voutn)[last])/2 - v(vcm)[last]
  let plus = v(dp)[last]/supply
  let minus = v(dm)[last]/supply
  let defined = ((plus lt 0.2) or (plus gt 0.8)) and ((minus lt 0.2) or (minus gt 0.8))
  let defined = defined and ((plus lt 0.2) or (minus lt 0.2))
  let decision = (plus gt 0.8) - (minus gt 0.8)
  let ideal = 2*(v(vinp)[last] - v(vinn)[last]) - decision*(v(refp)[last] - v(refn)[last])
  let right = (abs(common) lt 10e-3) and defined and (abs(now - ideal) lt 1.95e-3)
  if right and rightold and rightolder
    break
  end
  if cycle >= cycles
    break
  end
  let rightolder = rightold
  let rightold = right
  let cycle = cycle + 1
  let pause = cycle*tsample - 7.5n
  delete all
  stop when time > $&pause
  resume
end

* run past the read of the last cycle and write it
let pause = cycle*tsample - 2n
delete all
stop when time > $&pause
resume
set pins = startup_{$start}.dat
.include pins.spice
destroy
