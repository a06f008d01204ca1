* Four phases at tsample

* phases through 100 ohm with 100 ps edges
* ph1 and ph1e start high, so that the operating point is solved in the sample phase with
* the summing nodes held and the comparators in reset.
vph1 ph1_src 0 pulse({vdd} 0 {tsample/2 - 4n} 100p 100p {tsample/2 + 3.9n} {tsample})
rph1 ph1_src ph1 100
vph1e ph1e_src 0 pulse({vdd} 0 {tsample/2 - 5.5n} 100p 100p {tsample/2 + 5.4n} {tsample})
rph1e ph1e_src ph1e 100
vph2 ph2_src 0 pulse(0 {vdd} {tsample/2} 100p 100p {tsample/2 - 4.1n} {tsample})
rph2 ph2_src ph2 100
vph2e ph2e_src 0 pulse(0 {vdd} {tsample/2} 100p 100p {tsample/2 - 5.6n} {tsample})
rph2e ph2e_src ph2e 100
