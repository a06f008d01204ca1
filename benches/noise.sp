* AURIS input-referred noise estimate

* This is an estimate. ngspice has no periodic noise analysis, so the hold phase is
* frozen with its switches closed, its output noise is taken from .noise and referred
* to the input through the stage gain of 2, and the sampled kT/C of the track phase
* is added from the capacitor values.

* supply and bias
vsupply vdd 0 {vdd}
ibias_source vdd ibias {ibias}
rbias_source vdd ibias 10meg
xbias ibias vbn vbcn vbp vbcp vbref v1ref vcmi vdd 0 bias
vcm_source vcm_raw 0 {vcm}
rcm_source vcm_raw vcm 5

* phases held in hold
vph1 ph1_raw 0 0
rph1 ph1_raw ph1 100
vph1b ph1b_raw 0 {vdd}
rph1b ph1b_raw ph1b 100
vph2 ph2_raw 0 {vdd}
rph2 ph2_raw ph2 100
vph2b ph2b_raw 0 0
rph2b ph2b_raw ph2b 100

* amplifier and both common-mode loops
xota sump sumn v1p v1n outp outn ctl1 ctl2 vbn vbcn vbp vbcp vdd 0 ota
xcmfb1 v1p v1n v1ref vbref ctl1 ph1 ph1b ph2 ph2b vdd 0 cmfb
xcmfb2 outp outn vcm vbref ctl2 ph1 ph1b ph2 ph2b vdd 0 cmfb

* Cf flipped to the output through a 0.5 kohm TG
xcfp sump flipn cap_cmim w=16.3u l=16.3u m=1
xcfn sumn flipp cap_cmim w=16.3u l=16.3u m=1
xflippn flipp ph2 outp 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xflippp flipp ph2b outp vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xflipnn flipn ph2 outn 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xflipnp flipn ph2b outn vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1

* Cs to the middle reference (D = 0) through a 1 kohm TG
xcsp sump refp cap_cmim w=16.42u l=16.42u m=1
xcsn sumn refn cap_cmim w=16.42u l=16.42u m=1
xrefpn refp ph2 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrefpp refp ph2b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xrefnn refn ph2 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrefnp refn ph2b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1

* summing-node parasitic, next stage and wiring
xcpp sump 0 cap_cmim w=5.72u l=5.72u m=1
xcpn sumn 0 cap_cmim w=5.72u l=5.72u m=1
xclp outp 0 cap_cmim w=25.1u l=25.1u m=1
xcln outn 0 cap_cmim w=25.1u l=25.1u m=1

* Summing nodes and control nodes get their DC through 100 Mohm and a source equal to
* the voltage their capacitors hold. These resistors are noiseless, because their real
* counterparts are the clocked resets whose noise is the kT/C term below.
rdcp flipn holdp 100meg noisy=0
vholdp holdp sump 0.3
rdcn flipp holdn 100meg noisy=0
vholdn holdn sumn 0.3
rdc1p v1p hold1 100meg noisy=0
rdc1n v1n hold1 100meg noisy=0
vhold1 hold1 ctl1 -0.2
rdc2p outp hold2 100meg noisy=0
rdc2n outn hold2 100meg noisy=0
vhold2 hold2 ctl2 -0.1

* kT of this run, scaled by 1e21
bkt kt 0 v = 1.380649e-2*(temper + 273.15)

* a probe source for .noise to refer to
vprobe probe 0 dc 0 ac 1
rprobe probe 0 1k

.control
set num_threads=1

* set the held voltages from the bias levels
echo "noise: operating point"
op
let hold_sum = v(vcm) - v(vcmi)
let hold_first = v(v1ref) - v(vbref)
let hold_out = v(vcm) - v(vbref)
alter vholdp dc = $&hold_sum
alter vholdn dc = $&hold_sum
alter vhold1 dc = $&hold_first
alter vhold2 dc = $&hold_out
op
let kt = v(kt)*1e-21
set kt = $&kt
echo "noise: outputs $&v(outp) $&v(outn), summing nodes $&v(sump) $&v(sumn)"

* hold-phase noise at the output, 1 kHz to 10 GHz
echo "noise: hold-phase network"
noise v(outp,outn) vprobe dec 20 1k 10g
let hold_uv = 1e6*onoise_total/2

* sampled kT/C, differential, with Cs 407 fF, Cf 400 fF and 50 fF on the summing node
let kt = $kt
let ktc_uv = 1e6*sqrt(2*kt*857e-15/(807e-15)^2)
let noise_uv = sqrt(hold_uv^2 + ktc_uv^2)
echo "noise: hold phase $&hold_uv uV, kT/C $&ktc_uv uV"
if noise_uv > 0
  echo "noise_uv = $&noise_uv"
end
.endc

.end
