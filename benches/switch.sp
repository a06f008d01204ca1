* AURIS switch resistance

.param level=0.6 delta=10m vcmi_level=0.3

* Give the booster nodes a DC path, since at -40 C the operating point does not converge without one.
.option rshunt=1e10
.param period={1/fclk} high={0.5/fclk - 4n} early={0.5/fclk - 5.5n}

* supply and references
vdd vdd 0 {vdd}
vrefp refp_source 0 {vcm + vref/2}
rrefp refp_source refp 5
vrefn refn_source 0 {vcm - vref/2}
rrefn refn_source refn 5
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 5
vvcmi vcmi 0 {vcmi_level}

* clocks
vperiod period_probe 0 {period}
vph1 ph1_source 0 pulse(0 {vdd} 0 100p 100p {high - 100p} {period})
rph1 ph1_source ph1 100
vph1e ph1e_source 0 pulse(0 {vdd} 0 100p 100p {early - 100p} {period})
rph1e ph1e_source ph1e 100
vph2 ph2_source 0 pulse(0 {vdd} {0.5*period} 100p 100p {high - 100p} {period})
rph2 ph2_source ph2 100

* comparator outputs step D from +1 to 0 to -1
vqh qh 0 pwl(0 {vdd} {period + early + 1n} {vdd} {period + early + 1.1n} 0)
vqhb qhb 0 pwl(0 0 {period + early + 1n} 0 {period + early + 1.1n} {vdd})
vql ql 0 pwl(0 {vdd} {2*period + early + 1n} {vdd} {2*period + early + 1.1n} 0)
vqlb qlb 0 pwl(0 0 {2*period + early + 1n} 0 {2*period + early + 1.1n} {vdd})
vforce force_d0 0 0

* trim code 1, unit 0 follows bs and unit 1 is parked
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 {vdd}

* signal nodes at one level per run, with 10 mV across each switch in its own phase
vinp vinp 0 {level}
vinn vinn 0 {level}
vbsp bsp 0 pwl(0 {level + delta} {0.5*period - 3n} {level + delta}
+ {0.5*period - 2n} {vcm + vref/2 + delta} {period - 3n} {vcm + vref/2 + delta}
+ {period - 2n} {level + delta} {1.5*period - 3n} {level + delta}
+ {1.5*period - 2n} {vcm + delta} {2*period - 3n} {vcm + delta}
+ {2*period - 2n} {level + delta} {2.5*period - 3n} {level + delta}
+ {2.5*period - 2n} {vcm - vref/2 + delta})
vbsn bsn 0 pwl(0 {level} {0.5*period - 3n} {level}
+ {0.5*period - 2n} {vcm - vref/2 + delta} {period - 3n} {vcm - vref/2 + delta}
+ {period - 2n} {level} {1.5*period - 3n} {level}
+ {1.5*period - 2n} {vcm + delta} {2*period - 3n} {vcm + delta}
+ {2*period - 2n} {level} {2.5*period - 3n} {level}
+ {2.5*period - 2n} {vcm + vref/2 + delta})
vbfp bfp 0 pwl(0 {level} {0.5*period - 3n} {level} {0.5*period - 2n} {level + delta}
+ {period - 3n} {level + delta} {period - 2n} {level} {1.5*period - 3n} {level}
+ {1.5*period - 2n} {level + delta} {2*period - 3n} {level + delta} {2*period - 2n} {level}
+ {2.5*period - 3n} {level} {2.5*period - 2n} {level + delta})
vbfn bfn 0 {level + delta}
voutp outp 0 {level}
voutn outn 0 {level + delta}
vfirstp v1p 0 {level}
vfirstn v1n 0 {level + delta}
vsump xp 0 {vcmi_level + delta}
vsumn xn 0 {vcmi_level}
vbridgep tp 0 {vcmi_level + delta}
vbridgen tn 0 {vcmi_level}

* side n trim, centring and park switches, 10 mV across in the track only
vtrimn u0n 0 pwl(0 {level + delta} {0.5*period - 3n} {level + delta}
+ {0.5*period - 2n} {vcm - vref/2 + delta} {period - 3n} {vcm - vref/2 + delta}
+ {period - 2n} {level + delta} {1.5*period - 3n} {level + delta}
+ {1.5*period - 2n} {vcm + delta} {2*period - 3n} {vcm + delta}
+ {2*period - 2n} {level + delta} {2.5*period - 3n} {level + delta}
+ {2.5*period - 2n} {vcm + vref/2 + delta})
vcentren bcn 0 pwl(0 {level + delta} {0.5*period - 3n} {level + delta}
+ {0.5*period - 2n} {vcm - vref/2 + delta} {period - 3n} {vcm - vref/2 + delta}
+ {period - 2n} {level + delta} {1.5*period - 3n} {level + delta}
+ {1.5*period - 2n} {vcm + delta} {2*period - 3n} {vcm + delta}
+ {2*period - 2n} {level + delta} {2.5*period - 3n} {level + delta}
+ {2.5*period - 2n} {vcm + vref/2 + delta})
vparkn u1n 0 {delta}

xlogic ph1 ph1e ph2 force_d0 0 0 qh qhb ql qlb s1 s1b s1e s2 s2b rp rpb rm rmb rz rzb clkc dp dm
+ fastb pdb vdd 0 logic
xdecoder vdd 0 trim4 trim3 trim2 trim1 trim0 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15
+ k16 k17 k18 k19 k20 k21 k22 k23 k24 k25 k26 k27 k28 k29 k30 k0b k1b k2b k3b k4b k5b k6b k7b k8b
+ k9b k10b k11b k12b k13b k14b k15b k16b k17b k18b k19b k20b k21b k22b k23b k24b k25b k26b k27b k28b
+ k29b k30b thermometer

* unit 0 and the centring unit of side p sit on bsp, so they carry no current
xswitches vdd 0 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 k16 k17 k18 k19 k20 k21 k22
+ k23 k24 k25 k26 k27 k28 k29 k30 k0b k1b k2b k3b k4b k5b k6b k7b k8b k9b k10b k11b k12b k13b k14b
+ k15b k16b k17b k18b k19b k20b k21b k22b k23b k24b k25b k26b k27b k28b k29b k30b vinp vinn outp
+ outn v1p v1n refp refn vcm vcmi xp xn tp tn bfp bfn bsp bsn bsp bcn bsp u1p u2p u3p u4p u5p u6p
+ u7p u8p u9p u10p u11p u12p u13p u14p u15p u16p u17p u18p u19p u20p u21p u22p u23p u24p u25p u26p
+ u27p u28p u29p u30p u0n u1n u2n u3n u4n u5n u6n u7n u8n u9n u10n u11n u12n u13n u14n u15n u16n
+ u17n u18n u19n u20n u21n u22n u23n u24n u25n u26n u27n u28n u29n u30n s1 s1b s1e s2 s2b rp rpb rm
+ rmb rz rzb switches

.control
set num_threads=1
save period_probe vinp vinn bsp bsn bfp bfn outp outn v1p v1n xp tp u0n bcn u1n refp refn vcm vcmi vbsp#branch vbsn#branch vbfp#branch vbfn#branch voutn#branch vfirstn#branch vsump#branch vbridgep#branch vtrimn#branch vcentren#branch vparkn#branch
save vdd s1 s1b s2 s2b
save xswitches.flip_n_bottom xswitches.flip_n_control xswitches.flip_n_gate xswitches.flip_n_top
save xswitches.flip_p_bottom xswitches.flip_p_control xswitches.flip_p_gate xswitches.flip_p_top
save xswitches.input_n_bottom xswitches.input_n_control xswitches.input_n_gate xswitches.input_n_top
save xswitches.input_p_bottom xswitches.input_p_control xswitches.input_p_gate xswitches.input_p_top
save xswitches.reset_first_bottom xswitches.reset_first_control xswitches.reset_first_gate xswitches.reset_first_top
save xswitches.reset_out_bottom xswitches.reset_out_control xswitches.reset_out_gate xswitches.reset_out_top
setplot const
let levels = vector(7)
let levels[0] = 0.35
let levels[1] = 0.45
let levels[2] = 0.55
let levels[3] = 0.6
let levels[4] = 0.65
let levels[5] = 0.75
let levels[6] = 0.85
let input_s = vector(7)*0
let input_f = vector(7)*0
let flip = vector(7)*0
let reset_out = vector(7)*0
let reset_first = vector(7)*0
let trim = vector(7)*0
let centre = vector(7)*0
let fixed = vector(10)*0
let failures = 0

* Every boosted device as name, gate, source and drain, with zero for vss. The stress is the
* largest gate-source and gate-drain voltage over every run.
let stress = vector(5)*0
set worst_gs = none
set worst_gd = none
set devices = ( )

* input p booster and its switches
set devices = ( $devices input_p_discharge s1b zero xswitches.input_p_bottom )
set devices = ( $devices input_p_charge xswitches.input_p_gate vdd xswitches.input_p_top )
set devices = ( $devices input_p_follow xswitches.input_p_gate vinp xswitches.input_p_bottom )
set devices = ( $devices input_p_assist s1 vinp xswitches.input_p_bottom )
set devices = ( $devices input_p_lift xswitches.input_p_control xswitches.input_p_top xswitches.input_p_gate )
set devices = ( $devices input_p_start s1 xswitches.input_p_bottom xswitches.input_p_control )
set devices = ( $devices input_p_hold xswitches.input_p_gate xswitches.input_p_bottom xswitches.input_p_control )
set devices = ( $devices input_p_release s1 vdd xswitches.input_p_control )
set devices = ( $devices input_p_drop xswitches.input_p_control xswitches.input_p_bottom xswitches.input_p_gate )
set devices = ( $devices sample_p_nmos xswitches.input_p_gate bsp vinp )
set devices = ( $devices feedback_p_nmos xswitches.input_p_gate bfp vinp )

* flip p booster and its switches
set devices = ( $devices flip_p_discharge s2b zero xswitches.flip_p_bottom )
set devices = ( $devices flip_p_charge xswitches.flip_p_gate vdd xswitches.flip_p_top )
set devices = ( $devices flip_p_follow xswitches.flip_p_gate outp xswitches.flip_p_bottom )
set devices = ( $devices flip_p_assist s2 outp xswitches.flip_p_bottom )
set devices = ( $devices flip_p_lift xswitches.flip_p_control xswitches.flip_p_top xswitches.flip_p_gate )
set devices = ( $devices flip_p_start s2 xswitches.flip_p_bottom xswitches.flip_p_control )
set devices = ( $devices flip_p_hold xswitches.flip_p_gate xswitches.flip_p_bottom xswitches.flip_p_control )
set devices = ( $devices flip_p_release s2 vdd xswitches.flip_p_control )
set devices = ( $devices flip_p_drop xswitches.flip_p_control xswitches.flip_p_bottom xswitches.flip_p_gate )
set devices = ( $devices flip_p_nmos xswitches.flip_p_gate outp bfp )

* input n booster and its switches
set devices = ( $devices input_n_discharge s1b zero xswitches.input_n_bottom )
set devices = ( $devices input_n_charge xswitches.input_n_gate vdd xswitches.input_n_top )
set devices = ( $devices input_n_follow xswitches.input_n_gate vinn xswitches.input_n_bottom )
set devices = ( $devices input_n_assist s1 vinn xswitches.input_n_bottom )
set devices = ( $devices input_n_lift xswitches.input_n_control xswitches.input_n_top xswitches.input_n_gate )
set devices = ( $devices input_n_start s1 xswitches.input_n_bottom xswitches.input_n_control )
set devices = ( $devices input_n_hold xswitches.input_n_gate xswitches.input_n_bottom xswitches.input_n_control )
set devices = ( $devices input_n_release s1 vdd xswitches.input_n_control )
set devices = ( $devices input_n_drop xswitches.input_n_control xswitches.input_n_bottom xswitches.input_n_gate )
set devices = ( $devices sample_n_nmos xswitches.input_n_gate bsn vinn )
set devices = ( $devices feedback_n_nmos xswitches.input_n_gate bfn vinn )

* flip n booster and its switches
set devices = ( $devices flip_n_discharge s2b zero xswitches.flip_n_bottom )
set devices = ( $devices flip_n_charge xswitches.flip_n_gate vdd xswitches.flip_n_top )
set devices = ( $devices flip_n_follow xswitches.flip_n_gate outn xswitches.flip_n_bottom )
set devices = ( $devices flip_n_assist s2 outn xswitches.flip_n_bottom )
set devices = ( $devices flip_n_lift xswitches.flip_n_control xswitches.flip_n_top xswitches.flip_n_gate )
set devices = ( $devices flip_n_start s2 xswitches.flip_n_bottom xswitches.flip_n_control )
set devices = ( $devices flip_n_hold xswitches.flip_n_gate xswitches.flip_n_bottom xswitches.flip_n_control )
set devices = ( $devices flip_n_release s2 vdd xswitches.flip_n_control )
set devices = ( $devices flip_n_drop xswitches.flip_n_control xswitches.flip_n_bottom xswitches.flip_n_gate )
set devices = ( $devices flip_n_nmos xswitches.flip_n_gate outn bfn )

* reset out booster and its switches
set devices = ( $devices reset_out_discharge s2 zero xswitches.reset_out_bottom )
set devices = ( $devices reset_out_charge xswitches.reset_out_gate vdd xswitches.reset_out_top )
set devices = ( $devices reset_out_follow xswitches.reset_out_gate outp xswitches.reset_out_bottom )
set devices = ( $devices reset_out_assist s2b outp xswitches.reset_out_bottom )
set devices = ( $devices reset_out_lift xswitches.reset_out_control xswitches.reset_out_top xswitches.reset_out_gate )
set devices = ( $devices reset_out_start s2b xswitches.reset_out_bottom xswitches.reset_out_control )
set devices = ( $devices reset_out_hold xswitches.reset_out_gate xswitches.reset_out_bottom xswitches.reset_out_control )
set devices = ( $devices reset_out_release s2b vdd xswitches.reset_out_control )
set devices = ( $devices reset_out_drop xswitches.reset_out_control xswitches.reset_out_bottom xswitches.reset_out_gate )
set devices = ( $devices reset_out_nmos xswitches.reset_out_gate outn outp )

* reset first booster and its switches
set devices = ( $devices reset_first_discharge s2 zero xswitches.reset_first_bottom )
set devices = ( $devices reset_first_charge xswitches.reset_first_gate vdd xswitches.reset_first_top )
set devices = ( $devices reset_first_follow xswitches.reset_first_gate v1p xswitches.reset_first_bottom )
set devices = ( $devices reset_first_assist s2b v1p xswitches.reset_first_bottom )
set devices = ( $devices reset_first_lift xswitches.reset_first_control xswitches.reset_first_top xswitches.reset_first_gate )
set devices = ( $devices reset_first_start s2b xswitches.reset_first_bottom xswitches.reset_first_control )
set devices = ( $devices reset_first_hold xswitches.reset_first_gate xswitches.reset_first_bottom xswitches.reset_first_control )
set devices = ( $devices reset_first_release s2b vdd xswitches.reset_first_control )
set devices = ( $devices reset_first_drop xswitches.reset_first_control xswitches.reset_first_bottom xswitches.reset_first_gate )
set devices = ( $devices reset_first_nmos xswitches.reset_first_gate v1n v1p )

let run = 0
while run < 7
  let value = levels[run]
  alterparam level = $&value
  reset
  setplot const
  let period = 0
  tran 0.1n 600n 0 1n
  let period = v(period_probe)[0]

  * Read the track late in cycle 1, since the input boosters are first charged in the hold of cycle 0.
  let track = (time ge 1.5*period - 14n) * (time le 1.5*period - 10n)
  let hold_0 = (time ge period - 12n) * (time le period - 8n)
  let hold_1 = (time ge 2*period - 12n) * (time le 2*period - 8n)
  let hold_2 = (time ge 3*period - 12n) * (time le 3*period - 8n)
  if period = 0
    let failures = failures + 1
  else
    if mean(track) = 0 or mean(hold_2) = 0
      let failures = failures + 1
    else
      let input_s[run] = abs(mean(track*v(bsp,vinp)/i(vbsp))/mean(track))
      let input_f[run] = abs(mean(track*v(bfn,vinn)/i(vbfn))/mean(track))
      let reset_out[run] = abs(mean(track*v(outn,outp)/i(voutn))/mean(track))
      let reset_first[run] = abs(mean(track*v(v1n,v1p)/i(vfirstn))/mean(track))
      let trim[run] = abs(mean(track*v(u0n,bsn)/i(vtrimn))/mean(track))
      let centre[run] = abs(mean(track*v(bcn,bsn)/i(vcentren))/mean(track))
      let flip[run] = abs(mean(hold_0*v(bfp,outp)/i(vbfp))/mean(hold_0))
      let fixed[0] = abs(mean(track*v(xp,vcmi)/i(vsump))/mean(track))
      let fixed[1] = abs(mean(track*v(tp,vcmi)/i(vbridgep))/mean(track))
      let fixed[2] = abs(mean(track*v(u1n)/i(vparkn))/mean(track))

      * D = +1 in cycle 0, 0 in cycle 1, -1 in cycle 2
      let refp_p = abs(mean(hold_0*v(bsp,refp)/i(vbsp))/mean(hold_0))
      let refn_n = abs(mean(hold_0*v(bsn,refn)/i(vbsn))/mean(hold_0))
      let vcm_p = abs(mean(hold_1*v(bsp,vcm)/i(vbsp))/mean(hold_1))
      let vcm_n = abs(mean(hold_1*v(bsn,vcm)/i(vbsn))/mean(hold_1))
      let refn_p = abs(mean(hold_2*v(bsp,refn)/i(vbsp))/mean(hold_2))
      let refp_n = abs(mean(hold_2*v(bsn,refp)/i(vbsn))/mean(hold_2))
      let fixed[3] = refp_p
      if refp_n > refp_p
        let fixed[3] = refp_n
      end
      let fixed[4] = refn_p
      if refn_n > refn_p
        let fixed[4] = refn_n
      end
      let fixed[5] = vcm_p
      if vcm_n > vcm_p
        let fixed[5] = vcm_n
      end
      let shown = input_s[run]
      echo "switch: level $&value V, input $&shown ohm"

      * largest gate-source and gate-drain voltage of each boosted device in this run
      let stress[2] = maximum(v(vdd))
      let zero = 0*time
      let slot = 0
      foreach word $devices
        if slot = 0
          set device = $word
        end
        if slot = 1
          set gate = $word
        end
        if slot = 2
          let peak = maximum(abs(v($gate) - v($word)))
          if peak > stress[0]
            let stress[0] = peak
            let stress[3] = value
            set worst_gs = $device
          end
        end
        if slot = 3
          let peak = maximum(abs(v($gate) - v($word)))
          if peak > stress[1]
            let stress[1] = peak
            let stress[4] = value
            set worst_gd = $device
          end
        end
        let slot = (slot + 1) % 4
      end
    end
  end
  destroy
  let run = run + 1
end

if stress[2] < 0.9 or stress[0] = 0 or stress[1] = 0
  let failures = failures + 1
end
if failures > 0
  echo "switch: $&failures runs failed"
  quit 1
end

* input switch spread over the level range
let input_ron_max_ohm = maximum(input_s)
if maximum(input_f) > input_ron_max_ohm
  let input_ron_max_ohm = maximum(input_f)
end
let input_ron_var_ohm = maximum(input_s) - minimum(input_s)
if maximum(input_f) - minimum(input_f) > input_ron_var_ohm
  let input_ron_var_ohm = maximum(input_f) - minimum(input_f)
end
let flip_ron_max_ohm = maximum(flip)
let reset_out_ron_max_ohm = maximum(reset_out)
let reset_first_ron_max_ohm = maximum(reset_first)
let trim_ron_max_ohm = maximum(trim)
let centre_ron_max_ohm = maximum(centre)
let vcmi_sum_ron_ohm = fixed[0]
let vcmi_bridge_ron_ohm = fixed[1]
let park_ron_ohm = fixed[2]
let refp_ron_ohm = fixed[3]
let refn_ron_ohm = fixed[4]
let vcm_ron_ohm = fixed[5]
echo "input_ron_max_ohm = $&input_ron_max_ohm"
echo "input_ron_var_ohm = $&input_ron_var_ohm"
echo "flip_ron_max_ohm = $&flip_ron_max_ohm"
echo "refp_ron_ohm = $&refp_ron_ohm"
echo "refn_ron_ohm = $&refn_ron_ohm"
echo "vcm_ron_ohm = $&vcm_ron_ohm"
echo "reset_out_ron_max_ohm = $&reset_out_ron_max_ohm"
echo "reset_first_ron_max_ohm = $&reset_first_ron_max_ohm"
echo "vcmi_sum_ron_ohm = $&vcmi_sum_ron_ohm"
echo "vcmi_bridge_ron_ohm = $&vcmi_bridge_ron_ohm"
echo "trim_ron_max_ohm = $&trim_ron_max_ohm"
echo "centre_ron_max_ohm = $&centre_ron_max_ohm"
echo "park_ron_ohm = $&park_ron_ohm"

* booster stress against the supply
let boost_vgs_max_v = stress[0]
let boost_vgd_max_v = stress[1]
let boost_supply_v = stress[2]
let level_gs = stress[3]
let level_gd = stress[4]
echo "switch: largest gate-source voltage on $worst_gs, input level $&level_gs V"
echo "switch: largest gate-drain voltage on $worst_gd, input level $&level_gd V"
echo "boost_vgs_max_v = $&boost_vgs_max_v"
echo "boost_vgd_max_v = $&boost_vgd_max_v"
echo "boost_supply_v = $&boost_supply_v"
.endc
.end
