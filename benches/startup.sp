* AURIS start-up from a supply ramp

.include ../spice/auris.spice
.include ../spice/load_stage.spice
.include fixture.spice
.include clocks_ramp.spice
.include trim_code.spice

* supplies ramped in one cycle, the clocks following them
vvdd vdd 0 pwl(0 0 {tsample} {vdd})
vvddl vddl 0 pwl(0 0 {tsample} {vdd})

* input of 0.3 V, so D = +1 and the residue is 0.1 V
vsrcp srcp 0 {vcm + 0.15}
vsrcn srcn 0 {vcm - 0.15}

* The limit of ten cycles and two more, so that a count at the limit is confirmed by three
* right cycles. A run stops once its last three cycles are right.
.param forced=0
.param tsample={1/fclk}
.param cycles=12
.csparam tsample={tsample}
.csparam cycles={cycles}
.csparam supply={vdd}

* both CMFB control nodes held at one rail, then at the other, until the supply is up
* An .ic at the high rail with no supply aborts on junction currents, so a bench switch holds
* the nodes through 1 kohm during the ramp and opens at its end.
.param control_high=0
vhold hold 0 pwl(0 0 {tsample} {control_high*vdd})
vrelease release 0 pwl(0 1 {tsample} 1 {tsample + 0.1n} 0)
shold_first xdut.cm1 hold release 0 hold_switch
shold_out xdut.cm2 hold release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

.control
* Each cycle pauses 2 ns before ph2e falls, where the breakpoint of that fall bounds the last
* step, and is judged there as the script does: output common mode within 10 mV of vcm, D
* defined, and the residue within the 1.95 mV budget of 2 vin - D vref at the pins.
let charged = 0
foreach start low high

  * control nodes discharged, then charged to the supply
  alterparam control_high=$&charged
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
  let charged = 1
end
.endc
.end
