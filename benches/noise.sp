* AURIS input-referred noise estimate

* This is an estimate, since ngspice has no periodic noise analysis. The network is frozen in
* the hold phase, its output noise comes from .noise and is referred to the input through the
* stage gain of 2. The kT/C sampled in the track phase is added from the summing-node and input
* capacitances, measured with the network frozen in the sample phase.

.include hold_network.spice

* reference rppd with the geometry of the OTA's Rz, on 1 pF
vcheck check_in 0 dc 0 ac 1
xcheck check_in check_out 0 rppd w=1e-6 l=9e-6 m=1 b=0
ccheck check_out 0 1p

* probe source for .noise to refer to
vprobe probe 0 dc 0 ac 1
rprobe probe 0 1k noisy=0

* kT of this run, scaled by 1e21
* kT is the gain from ktref to kt, so that the AC run reads it without an operating point of its
* own.
vktref ktref 0 dc 1 ac 1
bkt kt 0 v = 1.380649e-2*(temper + 273.15)*v(ktref)

.control
setplot const
let results = vector(8)
let omega = 2*pi*1e5

* run .noise of the hold-phase network, 1 kHz to 10 GHz
* The summary keeps each device's integrated output noise, so the OTA's two Rz can be read.
echo "noise: estimate from .noise of the hold phase plus the sampled kT/C"
echo "noise: hold-phase network"
save all
noise v(outp,outn) vprobe dec 20 1k 10g 1
let results[0] = onoise_total
let results[6] = "onoise_total_n.xota.xrzp.nr1_body thermal noise"
let results[7] = "onoise_total_n.xota.xrzn.nr1_body thermal noise"
destroy all

* The integrated noise of an RC is kT/C whatever R is, so this shows that the rppd model
* makes its thermal noise at this corner and temperature.
echo "noise: reference rppd"
noise v(check_out) vcheck dec 10 1k 100g
let results[1] = onoise_total
destroy all

* freeze the network in the sample phase and drive a current into the summing nodes
* Their admittance gives Csum, and the charge through the Cs and Cf bottom plates, which the
* input holds at AC ground, gives Cin. At 100 kHz the switches' resistance plays no part.
echo "noise: sampled capacitances"
alter vph1 dc = $&supply
alter vph1e dc = $&supply
alter vph2 dc = 0
alter vph2e dc = 0
alter vcmfb1 dc = $&supply
alter vcmfb1b dc = 0
alter vcmfb2 dc = 0
alter vcmfb2b dc = $&supply
alter ibreakp acmag = 1
alter ibreakn acmag = 1
alter ibreakn acphase = 180
save kt xp xn bsp bsn bfp bfn vplate_sp#branch vplate_sn#branch vplate_fp#branch vplate_fn#branch
ac lin 1 1e5 1e5
let c_sum = imag(2/(v(xp) - v(xn)))/omega
let c_in_p = imag(i(vplate_sp)/(v(bsp) - v(xp)) + i(vplate_fp)/(v(bfp) - v(xp)))/omega
let c_in_n = imag(i(vplate_sn)/(v(bsn) - v(xn)) + i(vplate_fn)/(v(bfn) - v(xn)))/omega
let results[2] = real(v(kt))*1e-21
let results[3] = c_sum
let results[4] = (c_in_p + c_in_n)/2
let results[5] = abs(v(bsp)/v(xp))
destroy all

* combine the two parts
let hold_uv = 1e6*results[0]/2
let rz_uv = 1e6*sqrt(results[6]^2 + results[7]^2)/2
let kt = results[2]
let rppd_ratio = results[1]/sqrt(kt/1e-12)
let c_sum = results[3]
let c_in = results[4]
let ktc_uv = 1e6*sqrt(2*kt*c_sum)/c_in
let noise_uv = sqrt(hold_uv^2 + ktc_uv^2)
let c_sum_ff = 1e15*c_sum
let c_in_ff = 1e15*c_in
echo "noise: hold phase $&hold_uv uV, of which the OTA's Rz $&rz_uv uV"
echo "noise: kT/C $&ktc_uv uV, Csum $&c_sum_ff fF, Cin $&c_in_ff fF"

* check every figure
let bad = 0
if not (hold_uv > 1 and hold_uv < 1e4)
  echo "noise: no hold-phase noise"
  let bad = 1
end
if not (rz_uv > 0.01 and rz_uv < hold_uv)
  echo "noise: the OTA's rppd resistors make no noise in the network"
  let bad = 1
end
if not (abs(rppd_ratio - 1) < 0.05)
  echo "noise: the rppd reference gives $&rppd_ratio of kT/C"
  let bad = 1
end
if not (c_sum > 0.5e-12 and c_sum < 2e-12 and c_in > 0.5e-12 and c_in < c_sum)
  echo "noise: sampled capacitances out of range"
  let bad = 1
end
if not (results[5] < 0.05)
  echo "noise: the input does not hold the bottom plates in the sample phase"
  let bad = 1
end
if bad > 0
  quit 1
end

* print the figures
echo "noise_hold_uv = $&hold_uv"
echo "noise_rz_uv = $&rz_uv"
echo "noise_ktc_uv = $&ktc_uv"
echo "sampled_c_sum_ff = $&c_sum_ff"
echo "sampled_c_in_ff = $&c_in_ff"
echo "rppd_noise_ratio = $&rppd_ratio"
echo "noise_uv = $&noise_uv"
.endc

.end
