* AURIS loop gain in the hold phase

.include hold_network.spice

* Solve with KLU. The default solver fails the operating point at -40 C. KLU cannot run .noise,
* so the noise testbench keeps the default solver.
.option klu

.control
setplot const
let margins = vector(5)
let crossings = vector(5)
let measured = vector(5)
let diff = vector(3)

* Case 0 is the differential loop. Cases 1 and 2 are the first-stage and output common-mode
* loops with the CMFB cells in their hold-phase state, cases 3 and 4 the same loops with the
* cells in their sample-phase state, refresh capacitors across the sense capacitors.
foreach case 0 1 2 3 4
  if $case = 3
    alter vcmfb1 dc = $&supply
    alter vcmfb1b dc = 0
    alter vcmfb2 dc = 0
    alter vcmfb2b dc = $&supply
  end
  let loop = 2 - ($case % 2)
  if $case = 0
    let loop = 0
  end
  set loop = $&loop

  * inject a voltage
  echo "loop: case $case, voltage injection"
  if $case = 0
    alter vbreakp acmag = 1
    alter vbreakn acmag = 1
    alter vbreakn acphase = 180
  else
    alter vbreak$loop acmag = 1
  end
  ac dec 20 10 10g
  if $case = 0
    let tv = -(v(xp) - v(xn))/(v(gatep) - v(gaten))
    let gain = (v(outp) - v(outn))/(v(gatep) - v(gaten))
    alter vbreakp acmag = 0
    alter vbreakn acmag = 0
  else
    let tv = -v(ctl$loop)/v(cm$loop)
    alter vbreak$loop acmag = 0
  end
  set plot_voltage = $curplot

  * inject a current
  echo "loop: case $case, current injection"
  if $case = 0
    alter ibreakp acmag = 1
    alter ibreakn acmag = 1
    alter ibreakn acphase = 180
  else
    alter ibreak$loop acmag = 1
  end
  ac dec 20 10 10g
  if $case = 0
    let ix = i(vbreakp) - i(vbreakn)
    let ti = ix/(2 - ix)
    alter ibreakp acmag = 0
    alter ibreakn acmag = 0
  else
    let ix = i(vbreak$loop)
    let ti = ix/(1 - ix)
    alter ibreak$loop acmag = 0
  end
  let tv = {$plot_voltage}.tv

  * combine both injections
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let f = real(frequency)
  let n = length(f)

  * Refer the phase to 300 kHz, above the corners of the DC paths. Below them the loop runs
  * through those paths, which tie the summing nodes to the outputs with a ratio of 1 instead
  * of the capacitive one, and the first-stage common-mode loop reads 180 deg there.
  let k = 0
  while f[k] < 3e5
    let k = k + 1
  end
  let k_ref = k
  let turns = 360*floor((tph[k_ref] + 180)/360)
  let ph_ref = tph[k_ref] - turns
  let db_ref = tdb[k_ref]
  echo "loop: case $case at 300 kHz, $&db_ref dB and $&ph_ref deg"

  * take the worst margin over every fall through 0 dB, interpolated on log frequency
  * A margin lies within one turn, so 355 deg is a loop 5 deg past instability.
  let falls = 0
  let f_unity = 0
  let margin = 1000
  let k = k_ref + 1
  while k < n
    if tdb[k - 1] > 0 and tdb[k] <= 0
      let x = tdb[k - 1]/(tdb[k - 1] - tdb[k])
      let ph_unity = tph[k - 1] + x*(tph[k] - tph[k - 1])
      let m = 180 + ph_unity - turns
      while m > 180
        let m = m - 360
      end
      while m <= -180
        let m = m + 360
      end
      if falls = 0
        let f_unity = f[k - 1]*(f[k]/f[k - 1])^x
      end
      if m < margin
        let margin = m
      end
      let falls = falls + 1
    end
    let k = k + 1
  end
  let crossings[$case] = falls

  * A negative loop lies between -170 and +10 deg at 300 kHz. One that leads further has
  * positive feedback or a right-half-plane pole, where a Bode margin proves nothing, so its
  * margin is printed as 0 at most.
  if falls > 0 and db_ref > 0 and margin > -180 and margin <= 180
    if ph_ref <= -170 or ph_ref >= 10
      echo "loop: case $case is not a negative loop at 300 kHz, its margin would read $&margin deg"
      if margin > 0
        let margin = 0
      end
    end
    let margins[$case] = margin
    let measured[$case] = 1
    echo "loop: case $case crosses at $&f_unity Hz with $&margin deg, $&falls falls"
  else
    echo "loop: case $case has no unity-gain crossing above 300 kHz, $&falls falls"
  end

  * keep the amplifier gain and feedback factor of the differential loop
  if $case = 0
    set wr_singlescale
    set wr_vecnames
    wrdata loop_diff.dat tdb tph
    let diff[0] = f_unity
    let diff[1] = db({$plot_voltage}.gain[0])
    let k = 0
    while f[k] < 1e6
      let k = k + 1
    end
    let diff[2] = abs(t[k])/abs({$plot_voltage}.gain[k])
  end
  destroy all
end

* check every figure
let bad = 0
let ugf = diff[0]
let dc_gain = diff[1]
let beta = diff[2]
if measured[0] < 1
  echo "loop: differential loop not measured"
  let bad = 1
end
if not (ugf > 1e6 and ugf < 1e9 and dc_gain > 20 and dc_gain < 140 and beta > 0.1 and beta < 1)
  echo "loop: gain, unity-gain frequency or feedback factor out of range"
  let bad = 1
end
if minimum(measured[1,4]) < 1
  echo "loop: a common-mode loop not measured"
  let bad = 1
end
if bad > 0
  print margins crossings measured diff
  quit 1
end

* print the figures
let pm_diff = margins[0]
let pm_cmfb = minimum(margins[1,4])
let ugf_mhz = ugf/1e6
let pm_first_hold = margins[1]
let pm_out_hold = margins[2]
let pm_first_sample = margins[3]
let pm_out_sample = margins[4]
echo "pm_diff_deg = $&pm_diff"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain"
echo "feedback_factor = $&beta"
echo "pm_first_hold_deg = $&pm_first_hold"
echo "pm_out_hold_deg = $&pm_out_hold"
echo "pm_first_sample_deg = $&pm_first_sample"
echo "pm_out_sample_deg = $&pm_out_sample"
echo "pm_cmfb_deg = $&pm_cmfb"
.endc

.end
