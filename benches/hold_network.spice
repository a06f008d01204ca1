* AURIS hold-phase network

.include ../spice/load_stage.spice
.include trim_code.spice

* Net mid stands for vcm and bias_in for ibias, because ngspice replaces a node named like a
* parameter when it sits far along a long subcircuit call.

* supply and references
vsupply vdd 0 {vdd}
vrefp refp_source 0 {vcm + vref/2}
rrefp refp_source refp 5
vrefn refn_source 0 {vcm - vref/2}
rrefn refn_source refn 5
vmid mid_source 0 {vcm}
rmid mid_source mid 5

* bias currents with 10 Mohm in parallel
ibias_stage vdd bias_in {ibias}
rbias_stage vdd bias_in 10meg
ibias_load vdd bias_load {ibias}
rbias_load vdd bias_load 10meg

* input at the common mode through 50 ohm per side
vinp inp_source 0 dc {vcm} ac 0
rinp inp_source vinp 50
vinn inn_source 0 dc {vcm} ac 0
rinn inn_source vinn 50

* phases through 100 ohm
* The DC values hold the hold phase for op, ac and noise. The pulses give the transient that
* charges the boosters one sample phase between two hold phases.
.param period={1/fclk} high={0.5/fclk - 4n} early={0.5/fclk - 5.5n}
.csparam booster_stop={1/fclk + 20n}
vph1 ph1_source 0 dc 0 pulse(0 {vdd} {0.5*period} 100p 100p {high - 100p} {period})
rph1 ph1_source ph1 100
vph1e ph1e_source 0 dc 0 pulse(0 {vdd} {0.5*period} 100p 100p {early - 100p} {period})
rph1e ph1e_source ph1e 100
vph2 ph2_source 0 dc {vdd} pulse({vdd} 0 {high} 100p 100p {period - high - 100p} {period})
rph2 ph2_source ph2 100
vph2e ph2e_source 0 dc {vdd} pulse({vdd} 0 {early} 100p 100p {period - early - 100p} {period})
rph2e ph2e_source ph2e 100

* modes, both low unless a testbench sets them
.param fast=0 pd=0
vfast fast 0 {vdd*fast}
vpd pd 0 {vdd*pd}

* D forced to 0, comparator outputs at rest
vforce force_d0 0 {vdd}
vqh qh 0 0
vqhb qhb 0 {vdd}
vql ql 0 {vdd}
vqlb qlb 0 0

* typical trim code
vtrim4 trim4 0 {vdd*(floor(trimcode/16) - 2*floor(trimcode/32))}
vtrim3 trim3 0 {vdd*(floor(trimcode/8) - 2*floor(trimcode/16))}
vtrim2 trim2 0 {vdd*(floor(trimcode/4) - 2*floor(trimcode/8))}
vtrim1 trim1 0 {vdd*(floor(trimcode/2) - 2*floor(trimcode/4))}
vtrim0 trim0 0 {vdd*(trimcode - 2*floor(trimcode/2))}

* CMFB phases, hold-phase state by default
* They are separate from the logic's s1 and s2 so that the CMFB cells can be put in their
* sample-phase state while the rest of the network stays in hold.
vcmfb1 cmfb_ph1 0 0
vcmfb1b cmfb_ph1b 0 {vdd}
vcmfb2 cmfb_ph2 0 {vdd}
vcmfb2b cmfb_ph2b 0 0

* amplifier, its common-mode loops and bias
* As in the stage, xp feeds the inverting input and xn the non-inverting one.
xota gaten gatep v1p v1n outp outn cm1 cm2 vbn vbcn vbp vbcp vdd 0 pdb ota
xcmfb_out outp outn mid vbref2 ctl2 cmfb_ph1 cmfb_ph1b cmfb_ph2 cmfb_ph2b vdd 0 pdb cmfb
xcmfb_first v1p v1n v1ref vbref ctl1 cmfb_ph1 cmfb_ph1b cmfb_ph2 cmfb_ph2b vdd 0 pdb cmfb
xbias bias_in vbn vbcn vbp vbcp vbref v1ref vcmi vdd 0 fast fastb pd pdb vbref2 bias

* sampling network of the stage
xarray 0 xp xn tp tn plate_fp plate_fn plate_sp plate_sn bcp bcn u0p u1p u2p u3p u4p u5p u6p u7p u8p u9p u10p u11p
+ u12p u13p u14p u15p u16p u17p u18p u19p u20p u21p u22p u23p u24p u25p u26p u27p u28p u29p u30p u0n
+ u1n u2n u3n u4n u5n u6n u7n u8n u9n u10n u11n u12n u13n u14n u15n u16n u17n u18n u19n u20n u21n
+ u22n u23n u24n u25n u26n u27n u28n u29n u30n cap_array
xswitches vdd 0 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 k16 k17 k18 k19 k20 k21 k22
+ k23 k24 k25 k26 k27 k28 k29 k30 k0b k1b k2b k3b k4b k5b k6b k7b k8b k9b k10b k11b k12b k13b k14b
+ k15b k16b k17b k18b k19b k20b k21b k22b k23b k24b k25b k26b k27b k28b k29b k30b vinp vinn outp
+ outn v1p v1n refp refn mid vcmi xp xn tp tn bfp bfn bsp bsn bcp bcn u0p u1p u2p u3p u4p u5p u6p
+ u7p u8p u9p u10p u11p u12p u13p u14p u15p u16p u17p u18p u19p u20p u21p u22p u23p u24p u25p u26p
+ u27p u28p u29p u30p u0n u1n u2n u3n u4n u5n u6n u7n u8n u9n u10n u11n u12n u13n u14n u15n u16n
+ u17n u18n u19n u20n u21n u22n u23n u24n u25n u26n u27n u28n u29n u30n s1 s1b s1e s2 s2b rp rpb rm
+ rmb rz rzb switches
xlogic ph1 ph1e ph2 force_d0 fast pd qh qhb ql qlb s1 s1b s1e s2 s2b rp rpb rm rmb rz rzb clkc dp dm
+ fastb pdb vdd 0 logic
xdecoder vdd 0 trim4 trim3 trim2 trim1 trim0 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15
+ k16 k17 k18 k19 k20 k21 k22 k23 k24 k25 k26 k27 k28 k29 k30 k0b k1b k2b k3b k4b k5b k6b k7b k8b
+ k9b k10b k11b k12b k13b k14b k15b k16b k17b k18b k19b k20b k21b k22b k23b k24b k25b k26b k27b k28b
+ k29b k30b thermometer
xdecap refp refn mid 0 decap

* Cs and Cf bottom plates through 0 V, so that the noise testbench can read their charge
vplate_sp bsp plate_sp 0
vplate_sn bsn plate_sn 0
vplate_fp bfp plate_fp 0
vplate_fn bfn plate_fn 0

* next stage's input network, sampling while this stage holds
xload outp outn refp refn mid bias_load ph2 ph2e ph1 vdd 0 load_stage

* estimated wire loads of the stage
* The array nets carry none, because the extracted array brings its own wiring.
cw_voutp outp 0 20f
cw_voutn outn 0 20f
cw_v1p v1p 0 5f
cw_v1n v1n 0 5f
cw_vinp vinp 0 15f
cw_vinn vinn 0 15f
cw_vcmi vcmi 0 10f
cw_s1 s1 0 15f
cw_s1b s1b 0 15f
cw_s1e s1e 0 10f
cw_s2 s2 0 15f
cw_s2b s2b 0 15f
cw_clkc clkc 0 8f

* loop breaks at the amplifier inputs and both control nodes
vbreakp gatep xp dc 0 ac 0
vbreakn gaten xn dc 0 ac 0
ibreakp 0 gatep dc 0 ac 0
ibreakn 0 gaten dc 0 ac 0
vbreak1 cm1 ctl1 dc 0 ac 0
ibreak1 0 cm1 dc 0 ac 0
vbreak2 cm2 ctl2 dc 0 ac 0
ibreak2 0 cm2 dc 0 ac 0

* DC paths of the floating nodes
* Each node gets a noiseless 10 Mohm from a source at the voltage its capacitors hold in the
* clocked circuit. Every path has its corner below 100 kHz, under the 300 kHz where the loop
* testbench refers its phase. The summing nodes sit hold_sum below the outputs, the control
* nodes hold the refresh voltage below the sensed common mode, and the bridge nodes return to
* vcmi. The control sets the levels before the operating point.
rdc_xp outp hold_xp 10meg noisy=0
vhold_xp hold_xp xp 0.3
rdc_xn outn hold_xn 10meg noisy=0
vhold_xn hold_xn xn 0.3
rdc_tp vcmi tp 10meg noisy=0
rdc_tn vcmi tn 10meg noisy=0
bsense1 sense1 0 v = (v(v1p) + v(v1n))/2
rdc_ctl1 sense1 hold_ctl1 10meg noisy=0
vhold_ctl1 hold_ctl1 ctl1 0.1
bsense2 sense2 0 v = (v(outp) + v(outn))/2
rdc_ctl2 sense2 hold_ctl2 10meg noisy=0
vhold_ctl2 hold_ctl2 ctl2 0.1

* booster top plates
* Every booster of this stage and of the load stage holds its top plate one boost above its
* bottom plate, which is what the charged capacitor does in either phase. The flip boosters of
* this stage and the input boosters of the load stage, on in this phase, take their boost from a
* clocked transient, the others keep 0.9 vdd.
rdc_stage_input_p xswitches.input_p_bottom hold_stage_input_p 10meg noisy=0
vhold_stage_input_p xswitches.input_p_top hold_stage_input_p {0.9*vdd}
rdc_stage_input_n xswitches.input_n_bottom hold_stage_input_n 10meg noisy=0
vhold_stage_input_n xswitches.input_n_top hold_stage_input_n {0.9*vdd}
rdc_stage_flip_p xswitches.flip_p_bottom hold_stage_flip_p 10meg noisy=0
vhold_stage_flip_p xswitches.flip_p_top hold_stage_flip_p {0.9*vdd}
rdc_stage_flip_n xswitches.flip_n_bottom hold_stage_flip_n 10meg noisy=0
vhold_stage_flip_n xswitches.flip_n_top hold_stage_flip_n {0.9*vdd}
rdc_stage_reset_out xswitches.reset_out_bottom hold_stage_reset_out 10meg noisy=0
vhold_stage_reset_out xswitches.reset_out_top hold_stage_reset_out {0.9*vdd}
rdc_stage_reset_first xswitches.reset_first_bottom hold_stage_reset_first 10meg noisy=0
vhold_stage_reset_first xswitches.reset_first_top hold_stage_reset_first {0.9*vdd}
rdc_load_input_p xload.xswitches.input_p_bottom hold_load_input_p 10meg noisy=0
vhold_load_input_p xload.xswitches.input_p_top hold_load_input_p {0.9*vdd}
rdc_load_input_n xload.xswitches.input_n_bottom hold_load_input_n 10meg noisy=0
vhold_load_input_n xload.xswitches.input_n_top hold_load_input_n {0.9*vdd}
rdc_load_flip_p xload.xswitches.flip_p_bottom hold_load_flip_p 10meg noisy=0
vhold_load_flip_p xload.xswitches.flip_p_top hold_load_flip_p {0.9*vdd}
rdc_load_flip_n xload.xswitches.flip_n_bottom hold_load_flip_n 10meg noisy=0
vhold_load_flip_n xload.xswitches.flip_n_top hold_load_flip_n {0.9*vdd}
rdc_load_reset_out xload.xswitches.reset_out_bottom hold_load_reset_out 10meg noisy=0
vhold_load_reset_out xload.xswitches.reset_out_top hold_load_reset_out {0.9*vdd}
rdc_load_reset_first xload.xswitches.reset_first_bottom hold_load_reset_first 10meg noisy=0
vhold_load_reset_first xload.xswitches.reset_first_top hold_load_reset_first {0.9*vdd}

* ladder taps of the load stage
* Pin every tap through 1 kohm to its ideal level. The rppd model returns NaN when Newton
* iterations swing the taps far off, and the operating point then fails at ff_hot.
* The taps only set the load stage's comparator thresholds, which this network does not see.
vpin1 pin1 0 {vcm - 3*vref/8}
rpin1 pin1 xload.xladder.t1 1k noisy=0
vpin2 pin2 0 {vcm - 2*vref/8}
rpin2 pin2 xload.xladder.t2 1k noisy=0
vpin3 pin3 0 {vcm - vref/8}
rpin3 pin3 xload.t3 1k noisy=0
vpin4 pin4 0 {vcm}
rpin4 pin4 xload.xladder.t4 1k noisy=0
vpin5 pin5 0 {vcm + vref/8}
rpin5 pin5 xload.t5 1k noisy=0
vpin6 pin6 0 {vcm + 2*vref/8}
rpin6 pin6 xload.xladder.t6 1k noisy=0
vpin7 pin7 0 {vcm + 3*vref/8}
rpin7 pin7 xload.xladder.t7 1k noisy=0

.control
set num_threads=1

* keep only what the checks and loops read
save mid vcmi v1ref vbref vbref2 vdd xp xn gatep gaten outp outn v1p v1n ctl1 ctl2 cm1 cm2
+ s1e s2 rp rz xswitches.flip_p_top xswitches.flip_n_top xswitches.flip_p_gate
+ xswitches.flip_p_bottom xswitches.flip_n_bottom xload.xswitches.input_p_bottom
+ xload.xswitches.input_n_bottom xload.xswitches.input_p_top xload.xswitches.input_n_top
+ xload.xswitches.input_p_gate xswitches.input_p_gate xswitches.input_n_gate
+ xswitches.reset_out_gate xswitches.reset_first_gate
+ vbreakp#branch vbreakn#branch vbreak1#branch vbreak2#branch

* charge the boosters in one sample phase and read them early in the next hold
* The bias levels are read at the start, from the operating point of the hold phase.
setplot const
let levels = vector(6)
let boost = vector(4)
echo "hold: one sample phase for the boosted gates, and the bias levels"
tran 0.1n $&booster_stop 0 1n
let last = length(time) - 1
let levels[0] = v(vdd)[0]
let levels[1] = v(mid)[0]
let levels[2] = v(vcmi)[0]
let levels[3] = v(v1ref)[0]
let levels[4] = v(vbref)[0]
let levels[5] = v(vbref2)[0]
let boost[0] = v(xswitches.flip_p_top)[last] - v(xswitches.flip_p_bottom)[last]
let boost[1] = v(xswitches.flip_n_top)[last] - v(xswitches.flip_n_bottom)[last]
let boost[2] = v(xload.xswitches.input_p_top)[last] - v(xload.xswitches.input_p_bottom)[last]
let boost[3] = v(xload.xswitches.input_n_top)[last] - v(xload.xswitches.input_n_bottom)[last]
destroy all
let supply = levels[0]
let cm_level = levels[1]
let cmi_level = levels[2]
let first_level = levels[3]
if not (supply > 0.9)
  echo "hold: no supply in the transient"
  quit 1
end
if not (minimum(boost) > 0.6*supply and maximum(boost) < 1.1*supply)
  echo "hold: booster levels out of range"
  print boost
  quit 1
end

* set the held voltages
let hold_sum = levels[1] - levels[2]
let hold_first = levels[3] - levels[4]
let hold_out = levels[1] - levels[5]
let flip_boost = (boost[0] + boost[1])/2
let load_boost = (boost[2] + boost[3])/2
echo "hold: boost of the flip gates $&flip_boost V, of the load stage's input gates $&load_boost V"
alter vhold_xp dc = $&hold_sum
alter vhold_xn dc = $&hold_sum
alter vhold_ctl1 dc = $&hold_first
alter vhold_ctl2 dc = $&hold_out
alter vhold_stage_flip_p dc = $&flip_boost
alter vhold_stage_flip_n dc = $&flip_boost
alter vhold_load_input_p dc = $&load_boost
alter vhold_load_input_n dc = $&load_boost

* check the hold-phase operating point
echo "hold: hold-phase operating point"
op
let out_cm = (v(outp) + v(outn))/2 - cm_level
let out_diff = v(outp) - v(outn)
let sum_error = (v(xp) + v(xn))/2 - cmi_level
let first_error = (v(v1p) + v(v1n))/2 - first_level
let flip_drive = v(xswitches.flip_p_gate) - v(outp)
let load_drive = v(xload.xswitches.input_p_gate) - v(outp)
echo "hold: output common mode $&out_cm V from vcm, difference $&out_diff V"
echo "hold: summing nodes $&sum_error V from vcmi, first stage $&first_error V from v1ref"
let off_gate = vector(4)
let off_gate[0] = v(xswitches.input_p_gate)
let off_gate[1] = v(xswitches.input_n_gate)
let off_gate[2] = v(xswitches.reset_out_gate)
let off_gate[3] = v(xswitches.reset_first_gate)
let off_high = maximum(off_gate)
echo "hold: flip gate drive $&flip_drive V, load input gate drive $&load_drive V"
echo "hold: highest gate of the open input and reset switches $&off_high V"
let bad = 0
if not (abs(out_cm) < 0.05 and abs(out_diff) < 0.005)
  let bad = 1
end
if not (abs(sum_error) < 0.05 and abs(first_error) < 0.1)
  let bad = 1
end
if not (flip_drive > 0.6*supply and load_drive > 0.6*supply)
  let bad = 1
end
if not (off_high < 0.1*supply)
  let bad = 1
end
if not (v(s2) > 0.9*supply and v(s1e) < 0.1*supply and v(rz) > 0.9*supply and v(rp) < 0.1*supply)
  let bad = 1
end
if bad > 0
  echo "hold: operating point is not the hold phase"
  quit 1
end
destroy all
.endc
