* Four phases at tsample that follow the supply

* unit phases, scaled by the supply and driven through 100 ohm
* A clock driver on the same supply cannot swing above it, so each phase takes the supply's
* level during the ramp.
vph1u ph1_unit 0 pulse(1 0 {tsample/2 - 4n} 100p 100p {tsample/2 + 3.9n} {tsample})
vph1eu ph1e_unit 0 pulse(1 0 {tsample/2 - 5.5n} 100p 100p {tsample/2 + 5.4n} {tsample})
vph2u ph2_unit 0 pulse(0 1 {tsample/2} 100p 100p {tsample/2 - 4.1n} {tsample})
vph2eu ph2e_unit 0 pulse(0 1 {tsample/2} 100p 100p {tsample/2 - 5.6n} {tsample})
bph1 ph1_src 0 v = v(vdd)*v(ph1_unit)
rph1 ph1_src ph1 100
bph1e ph1e_src 0 v = v(vdd)*v(ph1e_unit)
rph1e ph1e_src ph1e 100
bph2 ph2_src 0 v = v(vdd)*v(ph2_unit)
rph2 ph2_src ph2 100
bph2e ph2e_src 0 v = v(vdd)*v(ph2e_unit)
rph2e ph2e_src ph2e 100
