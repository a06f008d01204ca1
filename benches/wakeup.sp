* AURIS wake-up from power-down

.include ../spice/auris.spice
.include ../spice/load_stage.spice
.include fixture.spice
.include clocks.spice
.include trim_code.spice

* supplies, the load stage on its own
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

* input of 0.3 V of either sign, so that D is +1 or -1 and the residue 0.1 V or -0.1 V
.param sign=-1
vsrcp srcp 0 {vcm + sign*0.15}
vsrcn srcn 0 {vcm - sign*0.15}

* power-down through the operating point, released 1 ns into the first cycle
* The operating point with pd high is the standby state, since the logic gates the running
* clocks. Cycles are counted from the start of the run, as the start-up testbench counts them.
.param forced=0
.param pd=1
.param wake=1n
.param tsample={1/fclk}
.param cycles=12
.csparam tsample={tsample}
.csparam cycles={cycles}
.csparam supply={vdd}

.control
* The operating point comes from a short transient with the clocks still, because the plain
* one failed at ss_cold for the positive input.
optran 0 0 0 1n 0.3u 0

* The record of each run is written as the start-up testbench writes its own, low for the
* negative input and high for the positive one, so that the same script counts the cycles.
let positive = 0
foreach start low high

  * input sign of this run
  let sign = 2*positive - 1
  alterparam sign = $&sign
  reset
  let cycle = 1
  let older = 0
  let old = 0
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
    let right = (abs(common) lt 10e-3) and defined
    let settled = (abs(old - now) lt 1.95e-3) and (abs(older - now) lt 1.95e-3)
    if right and rightold and rightolder and settled
      break
    end
    if cycle >= cycles
      break
    end
    let rightolder = rightold
    let rightold = right
    let older = old
    let old = now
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
  let positive = 1
end
.endc
.end
