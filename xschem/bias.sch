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

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mina l=2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Minc l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=iin}
C {lab_pin.sym} 20 -230 0 0 {name=l6 lab=iin}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
T {half of the 10 uA diode, always on, 2.5 um fingers as in the OTA} 40 60 0 0 0.2 0.2 {}
T {stacked diode gives the leg cascodes without a start-up loop} 40 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mtails l=2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 220 -30 0 0 {name=l10 lab=legt}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=Mtailc l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l13 lab=iin}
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
C {lab_pin.sym} 380 -200 0 0 {name=l25 lab=iin}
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
C {lab_pin.sym} 580 -200 0 0 {name=l41 lab=iin}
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
C {lab_pin.sym} 980 -400 0 0 {name=l65 lab=vbref2}
C {lab_pin.sym} 1020 -430 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1020 -370 0 0 {name=l67 lab=v1ref}
C {lab_pin.sym} 1020 -400 0 0 {name=l68 lab=vdd}
T {one finger of the second stage at 10 uA, from vbref2 so that it follows the output stage} 1040 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=Mcmipa l=0.5u w=1.875u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {ipin.sym} -400 -610 0 0 {name=p101 lab=fast}
C {ipin.sym} -400 -580 0 0 {name=p102 lab=fastb}
C {ipin.sym} -400 -550 0 0 {name=p103 lab=pd}
C {ipin.sym} -400 -520 0 0 {name=p104 lab=pdb}
C {opin.sym} -300 -490 0 0 {name=p105 lab=vbref2}

T {fast mode} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Minb l=2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l1001 lab=vbnx}
C {lab_pin.sym} 20 570 0 0 {name=l1002 lab=vbn}
C {lab_pin.sym} 20 630 0 0 {name=l1003 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l1004 lab=vss}
T {other half, its gate grounded in fast mode, so every leg doubles} 40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mfast_vbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l1005 lab=fastb}
C {lab_pin.sym} 220 570 0 0 {name=l1006 lab=vbn}
C {lab_pin.sym} 220 630 0 0 {name=l1007 lab=vbnx}
C {lab_pin.sym} 220 600 0 0 {name=l1008 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mfast_vbnx l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l1009 lab=fast}
C {lab_pin.sym} 420 570 0 0 {name=l1010 lab=vbnx}
C {lab_pin.sym} 420 630 0 0 {name=l1011 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l1012 lab=vss}
T {gate switches carry no current, so minimum size} 240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mcmipb l=0.5u w=1.875u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l1013 lab=vbrefx}
C {lab_pin.sym} 620 570 0 0 {name=l1014 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=l1015 lab=midm}
C {lab_pin.sym} 620 600 0 0 {name=l1016 lab=vdd}
T {other half of the vcmi leg, off in fast mode, so vcmi keeps 5 uA} 640 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=Mfast_vbref l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l1017 lab=fast}
C {lab_pin.sym} 820 570 0 0 {name=l1018 lab=vbref}
C {lab_pin.sym} 820 630 0 0 {name=l1019 lab=vbrefx}
C {lab_pin.sym} 820 600 0 0 {name=l1020 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Mfast_vbrefx l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l1021 lab=fastb}
C {lab_pin.sym} 1020 570 0 0 {name=l1022 lab=vdd}
C {lab_pin.sym} 1020 630 0 0 {name=l1023 lab=vbrefx}
C {lab_pin.sym} 1020 600 0 0 {name=l1024 lab=vdd}

T {output-stage reference} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mr2s l=2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l1025 lab=vbn}
C {lab_pin.sym} 20 970 0 0 {name=l1026 lab=legr2}
C {lab_pin.sym} 20 1030 0 0 {name=l1027 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l1028 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=Mr2c l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l1029 lab=iin2}
C {lab_pin.sym} 220 970 0 0 {name=l1030 lab=vbref2}
C {lab_pin.sym} 220 1030 0 0 {name=l1031 lab=legr2}
C {lab_pin.sym} 220 1000 0 0 {name=l1032 lab=vss}
T {copy of the vbref leg, on in fast mode only} 40 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=Mr2pc l=0.5u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l1033 lab=vbcp2}
C {lab_pin.sym} 420 970 0 0 {name=l1034 lab=midr2}
C {lab_pin.sym} 420 1030 0 0 {name=l1035 lab=vbref2}
C {lab_pin.sym} 420 1000 0 0 {name=l1036 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=Mr2p l=0.5u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l1037 lab=vbref2}
C {lab_pin.sym} 620 970 0 0 {name=l1038 lab=vdd}
C {lab_pin.sym} 620 1030 0 0 {name=l1039 lab=midr2}
C {lab_pin.sym} 620 1000 0 0 {name=l1040 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=Mr2px l=0.5u w=0.54u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l1041 lab=vbref2x}
C {lab_pin.sym} 820 970 0 0 {name=l1042 lab=vdd}
C {lab_pin.sym} 820 1030 0 0 {name=l1043 lab=midr2}
C {lab_pin.sym} 820 1000 0 0 {name=l1044 lab=vdd}
T {added in fast mode: 10 uA into 4.29 um sets the output stage at 1.75 times} 840 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=Mfast_vbref2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1000 0 0 {name=l1045 lab=fastb}
C {lab_pin.sym} 1020 970 0 0 {name=l1046 lab=vbref2}
C {lab_pin.sym} 1020 1030 0 0 {name=l1047 lab=vbref2x}
C {lab_pin.sym} 1020 1000 0 0 {name=l1048 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=Mfast_vbref2x l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l1049 lab=fast}
C {lab_pin.sym} 1220 970 0 0 {name=l1050 lab=vdd}
C {lab_pin.sym} 1220 1030 0 0 {name=l1051 lab=vbref2x}
C {lab_pin.sym} 1220 1000 0 0 {name=l1052 lab=vdd}

T {power-down} 0 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Mpd_in l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l1053 lab=pd}
C {lab_pin.sym} 20 1370 0 0 {name=l1054 lab=ibias}
C {lab_pin.sym} 20 1430 0 0 {name=l1055 lab=iin}
C {lab_pin.sym} 20 1400 0 0 {name=l1056 lab=vdd}
T {series switch, a few mV at 10 uA} 40 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=Mpd_pin l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1400 0 0 {name=l1057 lab=pdb}
C {lab_pin.sym} 220 1370 0 0 {name=l1058 lab=vdd}
C {lab_pin.sym} 220 1430 0 0 {name=l1059 lab=ibias}
C {lab_pin.sym} 220 1400 0 0 {name=l1060 lab=vdd}
T {holds the pin at vdd, where the bench source has no voltage to climb to} 240 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=Mpd_iin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1400 0 0 {name=l1061 lab=pd}
C {lab_pin.sym} 420 1370 0 0 {name=l1062 lab=iin}
C {lab_pin.sym} 420 1430 0 0 {name=l1063 lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l1064 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=Mpd_vbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1400 0 0 {name=l1065 lab=pd}
C {lab_pin.sym} 620 1370 0 0 {name=l1066 lab=vbn}
C {lab_pin.sym} 620 1430 0 0 {name=l1067 lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l1068 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=Mpd_vbcn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1400 0 0 {name=l1069 lab=pd}
C {lab_pin.sym} 820 1370 0 0 {name=l1070 lab=vbcn}
C {lab_pin.sym} 820 1430 0 0 {name=l1071 lab=vss}
C {lab_pin.sym} 820 1400 0 0 {name=l1072 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=Mpd_v1ref l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1400 0 0 {name=l1073 lab=pd}
C {lab_pin.sym} 1020 1370 0 0 {name=l1074 lab=v1ref}
C {lab_pin.sym} 1020 1430 0 0 {name=l1075 lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l1076 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=Mpd_vbp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1400 0 0 {name=l1077 lab=pdb}
C {lab_pin.sym} 1220 1370 0 0 {name=l1078 lab=vdd}
C {lab_pin.sym} 1220 1430 0 0 {name=l1079 lab=vbp}
C {lab_pin.sym} 1220 1400 0 0 {name=l1080 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=Mpd_vbcp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1400 0 0 {name=l1081 lab=pdb}
C {lab_pin.sym} 1420 1370 0 0 {name=l1082 lab=vdd}
C {lab_pin.sym} 1420 1430 0 0 {name=l1083 lab=vbcp}
C {lab_pin.sym} 1420 1400 0 0 {name=l1084 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=Mpd_vbref l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1400 0 0 {name=l1085 lab=pdb}
C {lab_pin.sym} 1620 1370 0 0 {name=l1086 lab=vdd}
C {lab_pin.sym} 1620 1430 0 0 {name=l1087 lab=vbref}
C {lab_pin.sym} 1620 1400 0 0 {name=l1088 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=Mpd_vbref2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1400 0 0 {name=l1089 lab=pdb}
C {lab_pin.sym} 1820 1370 0 0 {name=l1090 lab=vdd}
C {lab_pin.sym} 1820 1430 0 0 {name=l1091 lab=vbref2}
C {lab_pin.sym} 1820 1400 0 0 {name=l1092 lab=vdd}
T {every line to its off rail, minimum size since the legs are already off} 440 1460 0 0 0.2 0.2 {}

T {output-stage reference switched off in normal mode} 0 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Mfast_iin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l2001 lab=fastb}
C {lab_pin.sym} 20 1270 0 0 {name=l2002 lab=iin}
C {lab_pin.sym} 20 1330 0 0 {name=l2003 lab=iin2}
C {lab_pin.sym} 20 1300 0 0 {name=l2004 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=Mfast_iinx l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1300 0 0 {name=l2005 lab=fastb}
C {lab_pin.sym} 220 1270 0 0 {name=l2006 lab=iin2}
C {lab_pin.sym} 220 1330 0 0 {name=l2007 lab=vss}
C {lab_pin.sym} 220 1300 0 0 {name=l2008 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=Mfast_vbcp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1300 0 0 {name=l2009 lab=fastb}
C {lab_pin.sym} 420 1270 0 0 {name=l2010 lab=vbcp}
C {lab_pin.sym} 420 1330 0 0 {name=l2011 lab=vbcp2}
C {lab_pin.sym} 420 1300 0 0 {name=l2012 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=Mfast_vbcpx l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l2013 lab=fast}
C {lab_pin.sym} 620 1270 0 0 {name=l2014 lab=vdd}
C {lab_pin.sym} 620 1330 0 0 {name=l2015 lab=vbcp2}
C {lab_pin.sym} 620 1300 0 0 {name=l2016 lab=vdd}
T {both cascodes of the copy off in normal mode, so it draws nothing there} 40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=Mfast_short l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1300 0 0 {name=l2017 lab=fast}
C {lab_pin.sym} 820 1270 0 0 {name=l2018 lab=vbref}
C {lab_pin.sym} 820 1330 0 0 {name=l2019 lab=vbref2}
C {lab_pin.sym} 820 1300 0 0 {name=l2020 lab=vdd}
T {vbref2 is vbref itself in normal mode, 16u so that the refresh charge of the output loop settles as on vbref} 840 1360 0 0 0.2 0.2 {}

T {complements of the pass switches} 0 1700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=Mfast_vbnp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1900 0 0 {name=l3001 lab=fast}
C {lab_pin.sym} 20 1870 0 0 {name=l3002 lab=vbn}
C {lab_pin.sym} 20 1930 0 0 {name=l3003 lab=vbnx}
C {lab_pin.sym} 20 1900 0 0 {name=l3004 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=Mfast_vbrefn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1900 0 0 {name=l3005 lab=fastb}
C {lab_pin.sym} 220 1870 0 0 {name=l3006 lab=vbrefx}
C {lab_pin.sym} 220 1930 0 0 {name=l3007 lab=vbref}
C {lab_pin.sym} 220 1900 0 0 {name=l3008 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1900 0 0 {name=Mfast_vbref2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1900 0 0 {name=l3009 lab=fast}
C {lab_pin.sym} 420 1870 0 0 {name=l3010 lab=vbref2x}
C {lab_pin.sym} 420 1930 0 0 {name=l3011 lab=vbref2}
C {lab_pin.sym} 420 1900 0 0 {name=l3012 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=Mfast_vbcpn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1900 0 0 {name=l3013 lab=fast}
C {lab_pin.sym} 620 1870 0 0 {name=l3014 lab=vbcp2}
C {lab_pin.sym} 620 1930 0 0 {name=l3015 lab=vbcp}
C {lab_pin.sym} 620 1900 0 0 {name=l3016 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=Mfast_shortn l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1900 0 0 {name=l3017 lab=fastb}
C {lab_pin.sym} 820 1870 0 0 {name=l3018 lab=vbref2}
C {lab_pin.sym} 820 1930 0 0 {name=l3019 lab=vbref}
C {lab_pin.sym} 820 1900 0 0 {name=l3020 lab=vss}
T {each pass is a TG, since at ss_cold a lone device passed 0.5 V lines too slowly} 40 1960 0 0 0.2 0.2 {}
