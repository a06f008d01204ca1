* AURIS settling on a full-scale step

.include ../spice/auris.spice
.include ../spice/load_stage.spice
.include fixture.spice
.include clocks_step.spice
.include input_step.spice
.include trim_code.spice

* supplies, the load stage on its own
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

* step at fclk after the warm-up, one cycle back at -vref, then the same step with the
* phases ten times longer for the settled value, tracking included
.param forced=0
.param stretch=10
.param tsample={1/fclk}

* Two warm-up cycles are enough. At 10 MS/s and tt they gave 0.039 mV, against 0.033 mV after
* twelve, and 0.020 mV from a cold start. coldstart=1 skips the operating point and starts
* every node at 0 V with the supplies on, to show that the warm-up forgets where it started.
.param warmcycles=2
.param coldstart=0
.csparam coldstart={coldstart}
.param twarm={warmcycles*tsample}
.param fastcycles={warmcycles + 2}
.param tstretched={fastcycles*tsample}
.param tstop={tstretched + 2*stretch*(tsample/2 - 4n) + 4n}
.csparam tstop={tstop}

.control
* The stage has floating summing, bridge and CMFB nodes, so gmin and source stepping often
* fail. Go straight to a transient operating point with 1 ns steps and the clocks still.
* vcmi is still settling after 0.3 us at ss_cold, and a 4 us operating point moved the
* settling error there by 0.005 mV.
if coldstart
  tran 0.1n $&tstop 0 2n uic
else
  optran 0 0 0 1n 0.3u 0
  tran 0.1n $&tstop 0 2n
end

set pins = step.dat
.include pins.spice
.endc
.end
