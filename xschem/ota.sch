v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA} -400 -820 0 0 0.3 0.3 {}
T {v1n drives outp, v1p drives outn} -400 -780 0 0 0.2 0.2 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -700 0 0 {name=p3 lab=v1p}
C {opin.sym} -300 -670 0 0 {name=p4 lab=v1n}
C {opin.sym} -300 -640 0 0 {name=p5 lab=outp}
C {opin.sym} -300 -610 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -640 0 0 {name=p7 lab=cm1}
C {ipin.sym} -400 -610 0 0 {name=p8 lab=cm2}
C {ipin.sym} -400 -580 0 0 {name=p9 lab=vbn}
C {ipin.sym} -400 -550 0 0 {name=p10 lab=vbcn}
C {ipin.sym} -400 -520 0 0 {name=p11 lab=vbp}
C {ipin.sym} -400 -490 0 0 {name=p12 lab=vbcp}
C {iopin.sym} -400 -460 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -430 0 0 {name=p14 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=Mtail l=0.5u w=63u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -630 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {70 uA, 0.28 V across it at ss_cold} 40 -660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Minp l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 20 -430 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=foldp}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=Minn l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 220 -430 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 220 -370 0 0 {name=l11 lab=foldn}
C {lab_pin.sym} 220 -400 0 0 {name=l12 lab=tail}
T {moderate inversion for gm/Id, well on source for headroom at vcmi} 40 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Mcasp l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l13 lab=vbcn}
C {lab_pin.sym} 20 -230 0 0 {name=l14 lab=v1n}
C {lab_pin.sym} 20 -170 0 0 {name=l15 lab=foldp}
C {lab_pin.sym} 20 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=Mcasn l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l17 lab=vbcn}
C {lab_pin.sym} 220 -230 0 0 {name=l18 lab=v1p}
C {lab_pin.sym} 220 -170 0 0 {name=l19 lab=foldn}
C {lab_pin.sym} 220 -200 0 0 {name=l20 lab=vss}
T {L 1u for gain, low density for Vds room at ff_hot} 40 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Msinkp l=2u w=90u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 20 -30 0 0 {name=l22 lab=foldp}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Msinkn l=2u w=90u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 220 -30 0 0 {name=l26 lab=foldn}
C {lab_pin.sym} 220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l28 lab=vss}
T {60 uA at 1 uA/um, 36 fingers of the bias unit} 40 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=Mloadp l=0.5u w=18.75u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=l29 lab=cm1}
C {lab_pin.sym} 420 -630 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 420 -570 0 0 {name=l31 lab=midp}
C {lab_pin.sym} 420 -600 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=Mloadn l=0.5u w=18.75u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l33 lab=cm1}
C {lab_pin.sym} 620 -630 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 620 -570 0 0 {name=l35 lab=midn}
C {lab_pin.sym} 620 -600 0 0 {name=l36 lab=vdd}
T {25 uA, same density as the output loads so that vbref serves both} 440 -660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=Mloadcp l=0.5u w=18.75u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l37 lab=vbcp}
C {lab_pin.sym} 420 -430 0 0 {name=l38 lab=midp}
C {lab_pin.sym} 420 -370 0 0 {name=l39 lab=v1n}
C {lab_pin.sym} 420 -400 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=Mloadcn l=0.5u w=18.75u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l41 lab=vbcp}
C {lab_pin.sym} 620 -430 0 0 {name=l42 lab=midn}
C {lab_pin.sym} 620 -370 0 0 {name=l43 lab=v1p}
C {lab_pin.sym} 620 -400 0 0 {name=l44 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=Msrcp l=0.5u w=75u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -600 0 0 {name=l45 lab=cm2}
C {lab_pin.sym} 820 -630 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 820 -570 0 0 {name=l47 lab=outp}
C {lab_pin.sym} 820 -600 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=Msrcn l=0.5u w=75u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -600 0 0 {name=l49 lab=cm2}
C {lab_pin.sym} 1020 -630 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1020 -570 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 1020 -600 0 0 {name=l52 lab=vdd}
T {100 uA at 1.33 uA/um, Vdsat under 0.2 V for 0.85 V out at 1.08 V} 840 -660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=Mdrvp l=0.4u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l53 lab=v1n}
C {lab_pin.sym} 820 -230 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 820 -170 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=Mdrvn l=0.4u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l57 lab=v1p}
C {lab_pin.sym} 1020 -230 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 1020 -170 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1020 -200 0 0 {name=l60 lab=vss}
T {high density lifts v1 so the cascodes keep Vds at ff_hot} 840 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1200 -400 0 0 {name=Rzp w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -430 0 0 {name=l61 lab=v1n}
C {lab_pin.sym} 1200 -370 0 0 {name=l62 lab=zp}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=Ccp model=cap_cmim w=27.6e-6 l=27.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 0 {name=l63 lab=zp}
C {lab_pin.sym} 1200 -170 0 0 {name=l64 lab=outp}
C {sg13g2_pr/rppd.sym} 1400 -400 0 0 {name=Rzn w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -430 0 0 {name=l65 lab=v1p}
C {lab_pin.sym} 1400 -370 0 0 {name=l66 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=Ccn model=cap_cmim w=27.6e-6 l=27.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=l67 lab=zn}
C {lab_pin.sym} 1400 -170 0 0 {name=l68 lab=outn}
T {Cc 1.15 pF for 45 MHz GBW at ss_hot, Rz 2.3k puts the zero in the left half plane} 1180 -480 0 0 0.2 0.2 {}
T {bottom plate on the output} 1220 -140 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p101 lab=pdb}

T {power-down} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mpd_v1p l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l1001 lab=pdb}
C {lab_pin.sym} 20 570 0 0 {name=l1002 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l1003 lab=v1p}
C {lab_pin.sym} 20 600 0 0 {name=l1004 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mpd_v1n l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l1005 lab=pdb}
C {lab_pin.sym} 220 570 0 0 {name=l1006 lab=vdd}
C {lab_pin.sym} 220 630 0 0 {name=l1007 lab=v1n}
C {lab_pin.sym} 220 600 0 0 {name=l1008 lab=vdd}
T {v1 to vdd turns the drivers on and holds both outputs at vss with the loads off} 40 660 0 0 0.2 0.2 {}
T {0.15u by 1u, since the leakage of a short device cost 0.4 deg of margin at ff_hot} 40 690 0 0 0.2 0.2 {}
