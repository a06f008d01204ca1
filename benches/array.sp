* AURIS trim array

.param vcmi_level=0.3

* A0 times beta of the hold-phase loop (loop bench at tt: 76.0 dB and 0.376). Give the
* corner's own value with --at loop_gain=... where the gain window matters.
.param loop_gain=2363
.csparam loop_gain_value={loop_gain}

* Give the booster and bridge nodes a DC path, since at -40 C their leakage is too small for the
* operating point to converge. The shunts on the 33 top plates of each bridge node add 3.3 nS there,
* which at 100 kHz moves a step by about 3e-5 of itself.
.option rshunt=1e10

* supply and references
vdd vdd 0 {vdd}
vrefp refp_source 0 {vcm + vref/2} ac 1
rrefp refp_source refp 5
vrefn refn_source 0 {vcm - vref/2} ac 1
rrefn refn_source refn 5
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 5
vvcmi vcmi 0 {vcmi_level}

* inputs and outputs held at the common mode
vinp vinp_source 0 {vcm}
rinp vinp_source vinp 50
vinn vinn_source 0 {vcm}
rinn vinn_source vinn 50
voutp outp 0 {vcm} ac 1
voutn outn 0 {vcm} ac 1
vfirstp v1p 0 {vcm}
vfirstn v1n 0 {vcm}

* summing nodes held, their currents give Cs and Cf
vsump xp 0 {vcmi_level}
vsumn xn 0 {vcmi_level}

* hold phase with D = +1, so Cs hangs on refp (side p) and refn (side n)
vph1 ph1_source 0 0
rph1 ph1_source ph1 100
vph1e ph1e_source 0 0
rph1e ph1e_source ph1e 100
vph2 ph2_source 0 {vdd}
rph2 ph2_source ph2 100
vforce force_d0 0 0
vqh qh 0 {vdd}
vqhb qhb 0 0
vql ql 0 {vdd}
vqlb qlb 0 0

* trim code, set by the control loop
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xlogic ph1 ph1e ph2 force_d0 0 0 qh qhb ql qlb s1 s1b s1e s2 s2b rp rpb rm rmb rz rzb clkc dp dm
+ fastb pdb vdd 0 logic

xdecoder vdd 0 trim4 trim3 trim2 trim1 trim0 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15
+ k16 k17 k18 k19 k20 k21 k22 k23 k24 k25 k26 k27 k28 k29 k30 k0b k1b k2b k3b k4b k5b k6b k7b k8b
+ k9b k10b k11b k12b k13b k14b k15b k16b k17b k18b k19b k20b k21b k22b k23b k24b k25b k26b k27b k28b
+ k29b k30b thermometer

xswitches vdd 0 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 k16 k17 k18 k19 k20 k21 k22
+ k23 k24 k25 k26 k27 k28 k29 k30 k0b k1b k2b k3b k4b k5b k6b k7b k8b k9b k10b k11b k12b k13b k14b
+ k15b k16b k17b k18b k19b k20b k21b k22b k23b k24b k25b k26b k27b k28b k29b k30b vinp vinn outp
+ outn v1p v1n refp refn vcm vcmi xp xn tp tn bfp bfn bsp bsn bcp bcn u0p u1p u2p u3p u4p u5p u6p
+ u7p u8p u9p u10p u11p u12p u13p u14p u15p u16p u17p u18p u19p u20p u21p u22p u23p u24p u25p u26p
+ u27p u28p u29p u30p u0n u1n u2n u3n u4n u5n u6n u7n u8n u9n u10n u11n u12n u13n u14n u15n u16n
+ u17n u18n u19n u20n u21n u22n u23n u24n u25n u26n u27n u28n u29n u30n s1 s1b s1e s2 s2b rp rpb rm
+ rmb rz rzb switches

xarray 0 xp xn tp tn bfp bfn bsp bsn bcp bcn u0p u1p u2p u3p u4p u5p u6p u7p u8p u9p u10p u11p u12p
+ u13p u14p u15p u16p u17p u18p u19p u20p u21p u22p u23p u24p u25p u26p u27p u28p u29p u30p u0n u1n
+ u2n u3n u4n u5n u6n u7n u8n u9n u10n u11n u12n u13n u14n u15n u16n u17n u18n u19n u20n u21n u22n
+ u23n u24n u25n u26n u27n u28n u29n u30n cap_array

.control
set num_threads=1
save vsump#branch vsumn#branch vdd
setplot const
let frequency = 100e3
let omega = 2*pi*frequency
let cs_p = vector(32)
let cs_n = vector(32)
let cf_p = vector(32)
let cf_n = vector(32)

* find the supply for the trim levels
let supply = 0
op
setplot const
let supply = op1.vdd
destroy op1
if supply < 0.9
  echo "array: operating point failed"
  quit 1
end

let code = 0
while code < 32
  let bits = code
  let weight = 16
  foreach source vtrim4 vtrim3 vtrim2 vtrim1 vtrim0
    let level = 0
    if bits >= weight
      let level = supply
      let bits = bits - weight
    end
    alter $source dc = level
    let weight = weight / 2
  end

  * Cf once from the outputs, since no trim switch touches its nets
  if code = 0
    alter @vrefp[acmag] = 0
    alter @vrefn[acmag] = 0
    ac lin 1 $&frequency $&frequency
    let cf_p[0] = abs(imag(vsump#branch))/omega
    let cf_n[0] = abs(imag(vsumn#branch))/omega
    destroy
    alter @voutp[acmag] = 0
    alter @voutn[acmag] = 0
    alter @vrefp[acmag] = 1
    alter @vrefn[acmag] = 1
  end
  let cf_p[code] = cf_p[0]
  let cf_n[code] = cf_n[0]

  * Cs from a test voltage on the references
  ac lin 1 $&frequency $&frequency
  let cs_p[code] = abs(imag(vsump#branch))/omega
  let cs_n[code] = abs(imag(vsumn#branch))/omega
  destroy

  let cs_now = 1e15*cs_p[code]
  let cf_now = 1e15*cf_p[code]
  echo "array: code $&code, Cs $&cs_now fF, Cf $&cf_now fF"
  let code = code + 1
end

* ratios against Cf of the same run
let ratio_p = cs_p/cf_p
let ratio_n = cs_n/cf_n
if minimum(cf_p) < 100e-15 or minimum(cf_n) < 100e-15
  echo "array: no capacitance measured"
  quit 1
end

let steps_p = 100*(ratio_p[1,31] - ratio_p[0,30])
let steps_n = 100*(ratio_n[1,31] - ratio_n[0,30])
let trim_step_pct = maximum(steps_p)
if maximum(steps_n) > trim_step_pct
  let trim_step_pct = maximum(steps_n)
end
let trim_step_min_pct = minimum(steps_p)
if minimum(steps_n) < trim_step_min_pct
  let trim_step_min_pct = minimum(steps_n)
end
* reach about the part's own centre, halfway between codes 15 and 16
let centre_p = (ratio_p[15] + ratio_p[16])/2
let centre_n = (ratio_n[15] + ratio_n[16])/2
let down_p = 100*(centre_p - ratio_p[0])
let down_n = 100*(centre_n - ratio_n[0])
let up_p = 100*(ratio_p[31] - centre_p)
let up_n = 100*(ratio_n[31] - centre_n)
let trim_down_pct = down_p
if down_n < trim_down_pct
  let trim_down_pct = down_n
end
let trim_up_pct = up_p
if up_n < trim_up_pct
  let trim_up_pct = up_n
end
let cf_ff = 1e15*mean(cf_p)

* Cs/Cf - 1 at every code, the mean of both sides
let code = 0
while code < 32
  let ratio = 50*(ratio_p[code] + ratio_n[code]) - 100
  echo "ratio_pct_code_$&code = $&ratio"
  let code = code + 1
end

* correctable gain error, (1 + Cs/Cf)/(1 + 1/loop_gain) against 2 at codes 0 and 31
let centre_ratio = (centre_p + centre_n)/2
let settled = 1 + 1/loop_gain_value
let window_low_pct = 50*((1 + (ratio_p[0] + ratio_n[0])/2)/settled - 2)
let window_high_pct = 50*((1 + (ratio_p[31] + ratio_n[31])/2)/settled - 2)
let window_centre_pct = 50*((1 + centre_ratio)/settled - 2)

echo "cf_ff = $&cf_ff"
echo "centre_ratio = $&centre_ratio"
echo "gain_window_low_pct = $&window_low_pct"
echo "gain_window_high_pct = $&window_high_pct"
echo "gain_at_centre_error_pct = $&window_centre_pct"
echo "trim_down_p_pct = $&down_p"
echo "trim_down_n_pct = $&down_n"
echo "trim_up_p_pct = $&up_p"
echo "trim_up_n_pct = $&up_n"
echo "trim_step_min_pct = $&trim_step_min_pct"
echo "trim_step_pct = $&trim_step_pct"
echo "trim_down_pct = $&trim_down_pct"
echo "trim_up_pct = $&trim_up_pct"
.endc
.end
