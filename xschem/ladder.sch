v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold reference ladder} -400 -520 0 0 0.2 0.2 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=refp}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=refn}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=t3}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=t5}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=pd}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=pdb}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=t1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=t0}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=R2 w=2e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -110 0 0 {name=l3 lab=t2}
C {lab_pin.sym} 0 -50 0 0 {name=l4 lab=t1}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=R3 w=2e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -190 0 0 {name=l5 lab=t3}
C {lab_pin.sym} 0 -130 0 0 {name=l6 lab=t2}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R4 w=2e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -270 0 0 {name=l7 lab=t4}
C {lab_pin.sym} 0 -210 0 0 {name=l8 lab=t3}
C {sg13g2_pr/rppd.sym} 0 -320 0 0 {name=R5 w=2e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -350 0 0 {name=l9 lab=t5}
C {lab_pin.sym} 0 -290 0 0 {name=l10 lab=t4}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R6 w=2e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l11 lab=t6}
C {lab_pin.sym} 0 -370 0 0 {name=l12 lab=t5}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=R7 w=2e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -510 0 0 {name=l13 lab=t7}
C {lab_pin.sym} 0 -450 0 0 {name=l14 lab=t6}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=R8 w=2e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -590 0 0 {name=l15 lab=t8}
C {lab_pin.sym} 0 -530 0 0 {name=l16 lab=t7}
T {2u x 14u, about 1.85k a segment, 34 uA at tt} 60 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -240 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -270 0 0 {name=l17 lab=t3}
C {lab_pin.sym} 200 -210 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 -400 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 350 -430 0 0 {name=l19 lab=t5}
C {lab_pin.sym} 350 -370 0 0 {name=l20 lab=vss}
T {about 2 pF, holds tap kickback near 2 mV} 200 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -660 0 0 {name=M1 l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -690 0 0 {name=l21 lab=refp}
C {lab_pin.sym} -40 -660 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 0 -630 0 0 {name=l23 lab=t8}
C {lab_pin.sym} 0 -660 2 0 {name=l24 lab=refp}
T {160u in 32 fingers, 27 ohm at ss_cold, 0.2 mV of tap error} 40 -670 0 0 0.2 0.2 {}
T {well on refp, since the cell has no vdd} 40 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 100 0 0 {name=M2 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l25 lab=t0}
C {lab_pin.sym} -40 100 0 0 {name=l26 lab=pdb}
C {lab_pin.sym} 0 130 0 0 {name=l27 lab=refn}
C {lab_pin.sym} 0 100 2 0 {name=l28 lab=vss}
T {120u in 24 fingers, 28 ohm at ss_cold, equal to M1 so the taps keep vcm} 40 90 0 0 0.2 0.2 {}
