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
* Each run starts from ngspice's own operating point with pd high, the standby state, since
* cycles.spice resets the circuit first, which also drops any optran setting. With KLU, gmin
* stepping finds it for both inputs at ss_cold, where the default solver fell back to a
* transient for the second run and left the CMFB capacitors elsewhere (design notes).

* The record of each run is written as the start-up testbench writes its own, low for the
* negative input and high for the positive one, so that the same script counts the cycles.
let positive = 0
foreach start low high

  * input sign of this run
  let sign = 2*positive - 1
  alterparam sign = $&sign
  .include cycles.spice
  let positive = 1
end
.endc
.end
