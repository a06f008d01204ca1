* AURIS OTA loop gain

* supply and bias
vsupply vdd 0 {vdd}
ibias_source vdd ibias {ibias}
rbias_source vdd ibias 10meg
xbias ibias vbn vbcn vbp vbcp vbref v1ref vcmi vdd 0 bias
vcm_source vcm_raw 0 {vcm}
rcm_source vcm_raw vcm 5

* phases held with the refresh capacitors across the sense capacitors
vph1 ph1_raw 0 {vdd}
rph1 ph1_raw ph1 100
vph1b ph1b_raw 0 0
rph1b ph1b_raw ph1b 100
vph2 ph2_raw 0 0
rph2 ph2_raw ph2 100
vph2b ph2b_raw 0 {vdd}
rph2b ph2b_raw ph2b 100

* amplifier and both common-mode loops
xota gatep gaten v1p v1n outp outn cm1 cm2 vbn vbcn vbp vbcp vdd 0 ota
xcmfb1 v1p v1n v1ref vbref ctl1 ph1 ph1b ph2 ph2b vdd 0 cmfb
xcmfb2 outp outn vcm vbref ctl2 ph1 ph1b ph2 ph2b vdd 0 cmfb

* hold-phase network, Cf 400 fF, Cs 407 fF, 50 fF parasitic, next stage and wiring 950 fF
xcfp sump outn cap_cmim w=16.3u l=16.3u m=1
xcfn sumn outp cap_cmim w=16.3u l=16.3u m=1
xcsp sump vcm cap_cmim w=16.42u l=16.42u m=1
xcsn sumn vcm cap_cmim w=16.42u l=16.42u m=1
xcpp sump 0 cap_cmim w=5.72u l=5.72u m=1
xcpn sumn 0 cap_cmim w=5.72u l=5.72u m=1
xclp outp 0 cap_cmim w=25.1u l=25.1u m=1
xcln outn 0 cap_cmim w=25.1u l=25.1u m=1

* loop breaks, a voltage and a current probe at each
vbreakp gatep sump dc 0 ac 0
vbreakn gaten sumn dc 0 ac 0
ibreakp 0 gatep dc 0 ac 0
ibreakn 0 gaten dc 0 ac 0
vbreak1 cm1 ctl1 dc 0 ac 0
ibreak1 0 cm1 dc 0 ac 0
vbreak2 cm2 ctl2 dc 0 ac 0
ibreak2 0 cm2 dc 0 ac 0

* Summing nodes and control nodes have no DC path in operation. Each gets one through
* 100 Mohm in series with a source equal to the voltage its capacitors hold, so the DC
* point is the one the clocked circuit settles to. The path is open above about 10 kHz.
rdcp outn holdp 100meg noisy=0
vholdp holdp sump 0.3
rdcn outp holdn 100meg noisy=0
vholdn holdn sumn 0.3
rdc1p v1p hold1 100meg noisy=0
rdc1n v1n hold1 100meg noisy=0
vhold1 hold1 ctl1 -0.2
rdc2p outp hold2 100meg noisy=0
rdc2n outn hold2 100meg noisy=0
vhold2 hold2 ctl2 -0.1

.control
set num_threads=1

* set the held voltages from the bias levels
echo "loop: operating point"
op
let hold_sum = v(vcm) - v(vcmi)
let hold_first = v(v1ref) - v(vbref)
let hold_out = v(vcm) - v(vbref)
alter vholdp dc = $&hold_sum
alter vholdn dc = $&hold_sum
alter vhold1 dc = $&hold_first
alter vhold2 dc = $&hold_out
op
echo "loop: outputs $&v(outp) $&v(outn), first stage $&v(v1p) $&v(v1n)"
save gatep gaten sump sumn outp outn ctl1 ctl2 cm1 cm2 vbreakp#branch vbreakn#branch vbreak1#branch vbreak2#branch

* differential loop by voltage injection
echo "loop: differential loop"
alter vbreakp acmag = 1
alter vbreakn acmag = 1
alter vbreakn acphase = 180
ac dec 20 10 10g
let tv = -(v(sump) - v(sumn))/(v(gatep) - v(gaten))
let gain = (v(outp) - v(outn))/(v(gatep) - v(gaten))
set plot_voltage = $curplot
alter vbreakp acmag = 0
alter vbreakn acmag = 0

* then by current injection
alter ibreakp acmag = 1
alter ibreakn acmag = 1
alter ibreakn acphase = 180
ac dec 20 10 10g
alter ibreakp acmag = 0
alter ibreakn acmag = 0
let ix = i(vbreakp) - i(vbreakn)
let ti = ix/(2 - ix)
let tv = {$plot_voltage}.tv

* combine both injections, exact whatever the impedances at the break
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let turns = 360*floor((tph[0] + 180)/360)
let ugf = 0
meas ac ugf when tdb=0 fall=1
let phase_u = 0
meas ac phase_u find tph at=ugf

* open-loop gain is the amplifier's own output over its own input at 10 Hz
let pm_diff = 180 + phase_u - turns

* A margin lies within one turn, so 355 deg is a loop 5 deg past instability.
if pm_diff > 180
  let pm_diff = pm_diff - 360
end
let dc_gain = db({$plot_voltage}.gain[0])
let ugf_mhz = ugf/1e6
set dc_gain_db = $&dc_gain
set diff_missing = 0
if ugf > 0
  set pm_diff_deg = $&pm_diff
  set ugf_mhz = $&ugf_mhz
else
  set diff_missing = 1
end

* each common-mode loop, same two steps
set pm_cmfb_deg = 360
set cmfb_missing = 0
foreach loop 1 2
  echo "loop: common-mode loop $loop"
  alter vbreak$loop acmag = 1
  ac dec 20 10 10g
  alter vbreak$loop acmag = 0
  let tv = -v(ctl$loop)/v(cm$loop)
  set plot_voltage = $curplot
  alter ibreak$loop acmag = 1
  ac dec 20 10 10g
  alter ibreak$loop acmag = 0
  let ix = i(vbreak$loop)
  let ti = ix/(1 - ix)
  let tv = {$plot_voltage}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let turns = 360*floor((tph[0] + 180)/360)
  let ugf = 0
  meas ac ugf when tdb=0 fall=1
  let phase_u = 0
  meas ac phase_u find tph at=ugf
  if ugf > 0
    let pm = 180 + phase_u - turns
    if pm > 180
      let pm = pm - 360
    end
    echo "loop: common-mode loop $loop crosses at $&ugf Hz with $&pm deg"
    let worst = $pm_cmfb_deg
    if pm < worst
      set pm_cmfb_deg = $&pm
    end
  else
    echo "loop: common-mode loop $loop has no unity-gain crossing"
    set cmfb_missing = 1
  end
end

* figures
if $diff_missing > 0
  echo "loop: differential loop has no unity-gain crossing"
else
  echo "pm_diff_deg = $pm_diff_deg"
  echo "ugf_mhz = $ugf_mhz"
end
echo "dc_gain_db = $dc_gain_db"
if $cmfb_missing > 0
  echo "loop: no common-mode phase margin"
else
  echo "pm_cmfb_deg = $pm_cmfb_deg"
end
.endc

.end
