* AURIS capacitor array, charge from each bottom plate into the summing nodes

* summing nodes held at their own common mode and AC ground, their currents read
vvcmi vcmi 0 dc 0.3
vxp xp vcmi dc 0 ac 0
vxn xn vcmi dc 0 ac 0

* Leave the bridge nodes floating as in the hold phase, with only a DC path. A grounded
* bridge node would take the charge of every trim unit, so every step would read near zero.
rtp tp vcmi 1g
rtn tn vcmi 1g

* Bias the bottom plates at half the supply, near the signal common mode. The kit's MIM model has
* no voltage coefficient, so the level sets only the operating point.
vbfp bfp 0 dc {vdd/2} ac 0
vbsp bsp 0 dc {vdd/2} ac 0
vbcp bcp 0 dc {vdd/2} ac 0
vu0p u0p 0 dc {vdd/2} ac 0
vu1p u1p 0 dc {vdd/2} ac 0
vu2p u2p 0 dc {vdd/2} ac 0
vu3p u3p 0 dc {vdd/2} ac 0
vu4p u4p 0 dc {vdd/2} ac 0
vu5p u5p 0 dc {vdd/2} ac 0
vu6p u6p 0 dc {vdd/2} ac 0
vu7p u7p 0 dc {vdd/2} ac 0
vu8p u8p 0 dc {vdd/2} ac 0
vu9p u9p 0 dc {vdd/2} ac 0
vu10p u10p 0 dc {vdd/2} ac 0
vu11p u11p 0 dc {vdd/2} ac 0
vu12p u12p 0 dc {vdd/2} ac 0
vu13p u13p 0 dc {vdd/2} ac 0
vu14p u14p 0 dc {vdd/2} ac 0
vu15p u15p 0 dc {vdd/2} ac 0
vu16p u16p 0 dc {vdd/2} ac 0
vu17p u17p 0 dc {vdd/2} ac 0
vu18p u18p 0 dc {vdd/2} ac 0
vu19p u19p 0 dc {vdd/2} ac 0
vu20p u20p 0 dc {vdd/2} ac 0
vu21p u21p 0 dc {vdd/2} ac 0
vu22p u22p 0 dc {vdd/2} ac 0
vu23p u23p 0 dc {vdd/2} ac 0
vu24p u24p 0 dc {vdd/2} ac 0
vu25p u25p 0 dc {vdd/2} ac 0
vu26p u26p 0 dc {vdd/2} ac 0
vu27p u27p 0 dc {vdd/2} ac 0
vu28p u28p 0 dc {vdd/2} ac 0
vu29p u29p 0 dc {vdd/2} ac 0
vu30p u30p 0 dc {vdd/2} ac 0
vbfn bfn 0 dc {vdd/2} ac 0
vbsn bsn 0 dc {vdd/2} ac 0
vbcn bcn 0 dc {vdd/2} ac 0
vu0n u0n 0 dc {vdd/2} ac 0
vu1n u1n 0 dc {vdd/2} ac 0
vu2n u2n 0 dc {vdd/2} ac 0
vu3n u3n 0 dc {vdd/2} ac 0
vu4n u4n 0 dc {vdd/2} ac 0
vu5n u5n 0 dc {vdd/2} ac 0
vu6n u6n 0 dc {vdd/2} ac 0
vu7n u7n 0 dc {vdd/2} ac 0
vu8n u8n 0 dc {vdd/2} ac 0
vu9n u9n 0 dc {vdd/2} ac 0
vu10n u10n 0 dc {vdd/2} ac 0
vu11n u11n 0 dc {vdd/2} ac 0
vu12n u12n 0 dc {vdd/2} ac 0
vu13n u13n 0 dc {vdd/2} ac 0
vu14n u14n 0 dc {vdd/2} ac 0
vu15n u15n 0 dc {vdd/2} ac 0
vu16n u16n 0 dc {vdd/2} ac 0
vu17n u17n 0 dc {vdd/2} ac 0
vu18n u18n 0 dc {vdd/2} ac 0
vu19n u19n 0 dc {vdd/2} ac 0
vu20n u20n 0 dc {vdd/2} ac 0
vu21n u21n 0 dc {vdd/2} ac 0
vu22n u22n 0 dc {vdd/2} ac 0
vu23n u23n 0 dc {vdd/2} ac 0
vu24n u24n 0 dc {vdd/2} ac 0
vu25n u25n 0 dc {vdd/2} ac 0
vu26n u26n 0 dc {vdd/2} ac 0
vu27n u27n 0 dc {vdd/2} ac 0
vu28n u28n 0 dc {vdd/2} ac 0
vu29n u29n 0 dc {vdd/2} ac 0
vu30n u30n 0 dc {vdd/2} ac 0

xarray 0 xp xn tp tn bfp bfn bsp bsn bcp bcn u0p u1p u2p u3p u4p u5p u6p u7p u8p u9p u10p u11p u12p
+ u13p u14p u15p u16p u17p u18p u19p u20p u21p u22p u23p u24p u25p u26p u27p u28p u29p u30p u0n u1n
+ u2n u3n u4n u5n u6n u7n u8n u9n u10n u11n u12n u13n u14n u15n u16n u17n u18n u19n u20n u21n u22n
+ u23n u24n u25n u26n u27n u28n u29n u30n cap_array

.control
set num_threads=1
save vxp#branch vxn#branch
let omega = 2*pi*1e6
let charge = vector(68)

* one AC point for each bottom plate, read at its own side's summing node
let k = 0
foreach side p n
  foreach net bf bs bc u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30
    alter v{$net}{$side} acmag = 1
    ac lin 1 1e6 1e6
    let charge[k] = imag(vx{$side}#branch)/omega
    destroy
    alter v{$net}{$side} acmag = 0
    let value = charge[k]

    * test for the good case, so that a NaN fails too
    if value > 0 and value < 1e-12
    else
      echo "capacitance: no charge from {$net}{$side}"
      quit 1
    end
    let k = k + 1
  end
end
if k < 68
  echo "capacitance: only $&k of 68 terminals measured"
  quit 1
end

* Cs(code) = C(bs) + C(bc) + C(u0) ... C(u[code-1]) and Cf = C(bf), each side
let cf_p = charge[0]
let cs0_p = charge[1] + charge[2]
let steps_p = charge[3,33]
let cf_n = charge[34]
let cs0_n = charge[35] + charge[36]
let steps_n = charge[37,67]
if cf_p < 300e-15 or cf_n < 300e-15
  echo "capacitance: Cf is too small to be the array"
  quit 1
end

let down_p = 100*(mean(steps_p[0,14])*15 + steps_p[15]/2)/cf_p
let up_p = 100*(steps_p[15]/2 + mean(steps_p[16,30])*15)/cf_p
let down_n = 100*(mean(steps_n[0,14])*15 + steps_n[15]/2)/cf_n
let up_n = 100*(steps_n[15]/2 + mean(steps_n[16,30])*15)/cf_n
let centre_ratio_p = (cs0_p + cf_p*down_p/100)/cf_p
let centre_ratio_n = (cs0_n + cf_n*down_n/100)/cf_n
let step_max_p = 100*maximum(steps_p)/cf_p
let step_max_n = 100*maximum(steps_n)/cf_n
let step_min_p = 100*minimum(steps_p)/cf_p
let step_min_n = 100*minimum(steps_n)/cf_n

* worse side of each figure
let trim_step_pct = step_max_p
if step_max_n > trim_step_pct
  let trim_step_pct = step_max_n
end
let trim_step_min_pct = step_min_p
if step_min_n < trim_step_min_pct
  let trim_step_min_pct = step_min_n
end
let trim_down_pct = down_p
if down_n < trim_down_pct
  let trim_down_pct = down_n
end
let trim_up_pct = up_p
if up_n < trim_up_pct
  let trim_up_pct = up_n
end
* A step near zero means that the bridge node is held, which would pass the row unseen.
if trim_step_min_pct < 0.05
  echo "capacitance: a trim step of $&trim_step_min_pct % of Cf"
  quit 1
end
let cf_p_ff = 1e15*cf_p
let cf_n_ff = 1e15*cf_n

set numdgt=8
print cf_p_ff cf_n_ff
print centre_ratio_p centre_ratio_n
print trim_step_min_pct trim_step_pct trim_down_pct trim_up_pct
.endc
.end
