* AURIS standby current in power-down

.include ../spice/auris.spice
.include ../spice/load_stage.spice
.include fixture.spice
.include clocks.spice
.include trim_code.spice

* supplies, the load stage on its own
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

* input of 0.3 V and the clocks running, as in a converter that parks the stage
vsrcp srcp 0 {vcm + 0.15}
vsrcn srcn 0 {vcm - 0.15}

* power-down for the whole run, read over the last two of four cycles
.param forced=0
.param pd=1
.save v(pd)
.param tsample={1/fclk}
.csparam tsample={tsample}

.control
* The operating point is taken from a short transient with the clocks still, as in the other
* testbenches of the stage, because the floating capacitor nodes defeat gmin stepping.
optran 0 0 0 1n 0.3u 0
let tstop = 4*tsample
tran 0.1n $&tstop 0 2n
let from = 2*tsample
let to = 4*tsample

* average current delivered by each source, in uA
meas tran ivdd avg i(vvdd) from=$&from to=$&to
meas tran irefp avg i(vrefp) from=$&from to=$&to
meas tran irefn avg i(vrefn) from=$&from to=$&to
meas tran ivcm avg i(vvcm) from=$&from to=$&to
meas tran pdlevel min v(pd) from=$&from to=$&to
if not (pdlevel > 0.9*v(vdd)[0])
  echo "standby: pd is not high"
  quit 1
end
let vdd_ua = -1e6*ivdd
let refp_ua = -1e6*irefp
let refn_ua = -1e6*irefn
let vcm_ua = -1e6*ivcm

* A source that takes current back counts as zero, since that current was drawn from another
* one. refp feeds only the ladder in power-down, so its current is the ladder's share.
let total = 0
foreach source vdd_ua refp_ua refn_ua vcm_ua
  if $source > 0
    let total = total + $source
  end
end
let ladder = refp_ua
if ladder < 0
  let ladder = 0
end
let without = total - ladder
echo "standby_vdd_ua = $&vdd_ua"
echo "standby_refp_ua = $&refp_ua"
echo "standby_refn_ua = $&refn_ua"
echo "standby_vcm_ua = $&vcm_ua"
echo "standby_ladder_ua = $&ladder"
echo "standby_without_ladder_ua = $&without"
echo "standby_ua = $&total"
.endc
.end
