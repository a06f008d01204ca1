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
let charged = 0
foreach start low high

  * control nodes discharged, then charged to the supply
  alterparam control_high=$&charged
  .include cycles.spice
  let charged = 1
end
.endc
.end
