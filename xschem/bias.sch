v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA bias and reference levels} -400 -820 0 0 0.3 0.3 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=ibias}
C {opin.sym} -300 -700 0 0 {name=p2 lab=vbn}
C {opin.sym} -300 -670 0 0 {name=p3 lab=vbcn}
C {opin.sym} -300 -640 0 0 {name=p4 lab=vbp}
C {opin.sym} -300 -610 0 0 {name=p5 lab=vbcp}
C {opin.sym} -300 -580 0 0 {name=p6 lab=vbref}
C {opin.sym} -300 -550 0 0 {name=p7 lab=v1ref}
C {opin.sym} -300 -520 0 0 {name=p8 lab=vcmi}
C {iopin.sym} -400 -670 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -640 0 0 {name=p10 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Min l=2u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Minc l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 20 -230 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
T {10 uA at the sink density, 2.5 um fingers as in the OTA} 40 60 0 0 0.2 0.2 {}
T {stacked diode gives the leg cascodes without a start-up loop} 40 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mtails l=2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 220 -30 0 0 {name=l10 lab=legt}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=Mtailc l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 220 -230 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 220 -170 0 0 {name=l15 lab=legt}
C {lab_pin.sym} 220 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=Mtaild l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 220 -430 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 220 -370 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 220 -400 0 0 {name=l20 lab=vdd}
T {one finger of the 14-finger tail} 240 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mrefs l=2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 420 -30 0 0 {name=l22 lab=legr}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=Mrefc l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 420 -230 0 0 {name=l26 lab=vbref}
C {lab_pin.sym} 420 -170 0 0 {name=l27 lab=legr}
C {lab_pin.sym} 420 -200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=Mrefpc l=0.5u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l29 lab=vbcp}
C {lab_pin.sym} 420 -430 0 0 {name=l30 lab=midr}
C {lab_pin.sym} 420 -370 0 0 {name=l31 lab=vbref}
C {lab_pin.sym} 420 -400 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=Mrefp l=0.5u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=l33 lab=vbref}
C {lab_pin.sym} 420 -630 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 420 -570 0 0 {name=l35 lab=midr}
C {lab_pin.sym} 420 -600 0 0 {name=l36 lab=vdd}
T {replica of the cascoded first-stage load, one finger at 5 uA} 440 -660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mcps l=2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 620 -30 0 0 {name=l38 lab=legc}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=Mcpc l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l41 lab=ibias}
C {lab_pin.sym} 620 -230 0 0 {name=l42 lab=vbcp}
C {lab_pin.sym} 620 -170 0 0 {name=l43 lab=legc}
C {lab_pin.sym} 620 -200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=Mcpd l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l45 lab=vbcp}
C {lab_pin.sym} 620 -430 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 620 -370 0 0 {name=l47 lab=vbcp}
C {lab_pin.sym} 620 -400 0 0 {name=l48 lab=vdd}
T {weak diode, leaves about 0.25 V across the load sources} 640 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mcnt l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l49 lab=vbcn}
C {lab_pin.sym} 820 -30 0 0 {name=l50 lab=legn}
C {lab_pin.sym} 820 30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=Mcnc l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l53 lab=vbcn}
C {lab_pin.sym} 820 -230 0 0 {name=l54 lab=vbcn}
C {lab_pin.sym} 820 -170 0 0 {name=l55 lab=legn}
C {lab_pin.sym} 820 -200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=Mcnp l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l57 lab=vbp}
C {lab_pin.sym} 820 -430 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 820 -370 0 0 {name=l59 lab=vbcn}
C {lab_pin.sym} 820 -400 0 0 {name=l60 lab=vdd}
T {cascode replica over a triode device that tracks the sink Vdsat} 840 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=Mv1n l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l61 lab=v1ref}
C {lab_pin.sym} 1020 -230 0 0 {name=l62 lab=v1ref}
C {lab_pin.sym} 1020 -170 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1020 -200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=Mv1p l=0.5u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l65 lab=vbref}
C {lab_pin.sym} 1020 -430 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1020 -370 0 0 {name=l67 lab=v1ref}
C {lab_pin.sym} 1020 -400 0 0 {name=l68 lab=vdd}
T {one finger of the second stage at 10 uA} 1040 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=Mcmip l=0.5u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -600 0 0 {name=l69 lab=vbref}
C {lab_pin.sym} 1220 -630 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1220 -570 0 0 {name=l71 lab=midm}
C {lab_pin.sym} 1220 -600 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=Mcmic l=0.5u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l73 lab=vbcp}
C {lab_pin.sym} 1220 -430 0 0 {name=l74 lab=midm}
C {lab_pin.sym} 1220 -370 0 0 {name=l75 lab=vcmi}
C {lab_pin.sym} 1220 -400 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=Rcmi w=0.5e-6 l=116e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l77 lab=vcmi}
C {lab_pin.sym} 1200 -170 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=Cdec model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=l79 lab=vcmi}
C {lab_pin.sym} 1400 -170 0 0 {name=l80 lab=vss}
T {5 uA into 60 kohm gives vcmi near 0.3 V} 1220 -120 0 0 0.2 0.2 {}
T {4 pF holds vcmi while ph1e resets about 1.8 pF of summing nodes} 1420 -260 0 0 0.2 0.2 {}
