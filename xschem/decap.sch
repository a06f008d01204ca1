v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 pF each: reference switch charge of 0.2 pC droops the pin by less than 0.1 V before the 5 ohm source recovers it in tens of ps} -300 -260 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=refp}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=refn}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vcm}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 0 {name=l1 lab=refp}
C {lab_pin.sym} 0 -120 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -150 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -180 0 0 {name=l3 lab=refn}
C {lab_pin.sym} 100 -120 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=C3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} 200 -120 0 0 {name=l6 lab=vss}
