v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB} -400 -720 0 0 0.3 0.3 {}
C {ipin.sym} -400 -640 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -610 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -580 0 0 {name=p3 lab=target}
C {ipin.sym} -400 -550 0 0 {name=p4 lab=vbref}
C {opin.sym} -300 -640 0 0 {name=p5 lab=ctl}
C {ipin.sym} -400 -520 0 0 {name=p6 lab=ph1}
C {ipin.sym} -400 -490 0 0 {name=p7 lab=ph1b}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=ph2}
C {ipin.sym} -400 -430 0 0 {name=p9 lab=ph2b}
C {iopin.sym} -400 -400 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p11 lab=vss}

C {sg13g2_pr/cap_cmim.sym} 0 -450 0 0 {name=Csensep model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -480 0 0 {name=l1 lab=ctl}
C {lab_pin.sym} 0 -420 0 0 {name=l2 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 200 -450 0 0 {name=Csensen model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -480 0 0 {name=l3 lab=ctl}
C {lab_pin.sym} 200 -420 0 0 {name=l4 lab=inn}
T {100 fF, under 1/8 of 1.3 pF on the outputs and of Cc on v1} 20 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -450 0 0 {name=Crefp model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -480 0 0 {name=l5 lab=topp}
C {lab_pin.sym} 400 -420 0 0 {name=l6 lab=botp}
C {sg13g2_pr/cap_cmim.sym} 600 -450 0 0 {name=Crefn model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -480 0 0 {name=l7 lab=topn}
C {lab_pin.sym} 600 -420 0 0 {name=l8 lab=botn}
T {600 fF, six times the sense capacitor, so that start-up from either rail takes few cycles} 420 -520 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=ph1}
C {lab_pin.sym} 20 -230 0 0 {name=l10 lab=topp}
C {lab_pin.sym} 20 -170 0 0 {name=l11 lab=ctl}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=ph1b}
C {lab_pin.sym} 20 30 0 0 {name=l14 lab=topp}
C {lab_pin.sym} 20 -30 0 0 {name=l15 lab=ctl}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l17 lab=ph1}
C {lab_pin.sym} 220 -230 0 0 {name=l18 lab=botp}
C {lab_pin.sym} 220 -170 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 220 -200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l21 lab=ph1b}
C {lab_pin.sym} 220 30 0 0 {name=l22 lab=botp}
C {lab_pin.sym} 220 -30 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 220 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l25 lab=ph1}
C {lab_pin.sym} 420 -230 0 0 {name=l26 lab=topn}
C {lab_pin.sym} 420 -170 0 0 {name=l27 lab=ctl}
C {lab_pin.sym} 420 -200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l29 lab=ph1b}
C {lab_pin.sym} 420 30 0 0 {name=l30 lab=topn}
C {lab_pin.sym} 420 -30 0 0 {name=l31 lab=ctl}
C {lab_pin.sym} 420 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l33 lab=ph1}
C {lab_pin.sym} 620 -230 0 0 {name=l34 lab=botn}
C {lab_pin.sym} 620 -170 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 620 -200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l37 lab=ph1b}
C {lab_pin.sym} 620 30 0 0 {name=l38 lab=botn}
C {lab_pin.sym} 620 -30 0 0 {name=l39 lab=inn}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=vdd}
T {ph1, refresh capacitors across the sense capacitors} 0 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l41 lab=ph2}
C {lab_pin.sym} 820 -230 0 0 {name=l42 lab=topp}
C {lab_pin.sym} 820 -170 0 0 {name=l43 lab=vbref}
C {lab_pin.sym} 820 -200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l45 lab=ph2b}
C {lab_pin.sym} 820 30 0 0 {name=l46 lab=topp}
C {lab_pin.sym} 820 -30 0 0 {name=l47 lab=vbref}
C {lab_pin.sym} 820 0 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l49 lab=ph2}
C {lab_pin.sym} 1020 -230 0 0 {name=l50 lab=botp}
C {lab_pin.sym} 1020 -170 0 0 {name=l51 lab=target}
C {lab_pin.sym} 1020 -200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l53 lab=ph2b}
C {lab_pin.sym} 1020 30 0 0 {name=l54 lab=botp}
C {lab_pin.sym} 1020 -30 0 0 {name=l55 lab=target}
C {lab_pin.sym} 1020 0 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l57 lab=ph2}
C {lab_pin.sym} 1220 -230 0 0 {name=l58 lab=topn}
C {lab_pin.sym} 1220 -170 0 0 {name=l59 lab=vbref}
C {lab_pin.sym} 1220 -200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l61 lab=ph2b}
C {lab_pin.sym} 1220 30 0 0 {name=l62 lab=topn}
C {lab_pin.sym} 1220 -30 0 0 {name=l63 lab=vbref}
C {lab_pin.sym} 1220 0 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l65 lab=ph2}
C {lab_pin.sym} 1420 -230 0 0 {name=l66 lab=botn}
C {lab_pin.sym} 1420 -170 0 0 {name=l67 lab=target}
C {lab_pin.sym} 1420 -200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l69 lab=ph2b}
C {lab_pin.sym} 1420 30 0 0 {name=l70 lab=botn}
C {lab_pin.sym} 1420 -30 0 0 {name=l71 lab=target}
C {lab_pin.sym} 1420 0 0 0 {name=l72 lab=vdd}
T {ph2, refresh capacitors charged to target minus vbref} 800 80 0 0 0.2 0.2 {}
T {1u and 2u TGs refresh 600 fF within a phase at ss_cold, and inject little common mode} 800 120 0 0 0.2 0.2 {}
C {ipin.sym} -400 -340 0 0 {name=p102 lab=pdb}

T {power-down} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mpd_ctl l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l1009 lab=pdb}
C {lab_pin.sym} 20 570 0 0 {name=l1010 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l1011 lab=ctl}
C {lab_pin.sym} 20 600 0 0 {name=l1012 lab=vdd}
T {control to vdd turns its PMOS loads off, 0.5u by 0.5u so that the output loads are off within a cycle} 40 660 0 0 0.2 0.2 {}
