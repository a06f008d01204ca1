v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with SR latch} -600 -520 0 0 0.2 0.2 {}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=thp}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=thn}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=clk}
C {opin.sym} -600 -160 0 0 {name=p6 lab=q}
C {opin.sym} -600 -120 0 0 {name=p7 lab=qb}
C {iopin.sym} -600 -80 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {small, reset has tens of ns} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M7 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 420 -370 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 420 -400 0 0 {name=l8 lab=vdd}
T {L 0.2u for latch offset, speed to spare} 460 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M8 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 820 -370 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 820 -400 0 0 {name=l12 lab=vdd}
T {L 0.2u for latch offset, speed to spare} 860 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1220 -370 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 1220 -400 0 0 {name=l16 lab=vdd}
T {small, reset has tens of ns} 1260 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=M5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 380 -250 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 420 -220 0 0 {name=l19 lab=left}
C {lab_pin.sym} 420 -250 0 0 {name=l20 lab=vss}
T {L 0.3u for latch offset, speed to spare} 460 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=M6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 780 -250 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 820 -220 0 0 {name=l23 lab=right}
C {lab_pin.sym} 820 -250 0 0 {name=l24 lab=vss}
T {L 0.3u for latch offset, speed to spare} 860 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 20 -220 0 0 {name=l27 lab=left}
C {lab_pin.sym} 20 -250 0 0 {name=l28 lab=vdd}
T {small, reset has tens of ns} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 -250 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1220 -220 0 0 {name=l31 lab=right}
C {lab_pin.sym} 1220 -250 0 0 {name=l32 lab=vdd}
T {small, reset has tens of ns} 1260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l33 lab=left}
C {lab_pin.sym} -20 -100 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 20 -70 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 20 -100 0 0 {name=l36 lab=vss}
T {4u/0.5u, 5.5 mV offset from both pairs, 0.2 V overdrive} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l37 lab=left}
C {lab_pin.sym} 380 -100 0 0 {name=l38 lab=thn}
C {lab_pin.sym} 420 -70 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 420 -100 0 0 {name=l40 lab=vss}
T {4u/0.5u, 5.5 mV offset from both pairs, 0.2 V overdrive} 460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l41 lab=right}
C {lab_pin.sym} 780 -100 0 0 {name=l42 lab=thp}
C {lab_pin.sym} 820 -70 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 820 -100 0 0 {name=l44 lab=vss}
T {4u/0.5u, 5.5 mV offset from both pairs, 0.2 V overdrive} 860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l45 lab=right}
C {lab_pin.sym} 1180 -100 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 1220 -70 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 1220 -100 0 0 {name=l48 lab=vss}
T {4u/0.5u, 5.5 mV offset from both pairs, 0.2 V overdrive} 1260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=M0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 50 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 580 80 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 620 110 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 80 0 0 {name=l52 lab=vss}
T {wide, so the tail falls with the clock edge} 660 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 -350 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1660 -350 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 1740 -350 0 0 {name=l54 lab=set}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 -200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1660 -200 0 0 {name=l55 lab=outp}
C {lab_pin.sym} 1740 -200 0 0 {name=l56 lab=reset}
T {buffers keep the latch load independent of q} 1640 -440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1900 -330 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1840 -350 0 0 {name=l57 lab=reset}
C {lab_pin.sym} 1840 -310 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 1960 -330 0 0 {name=l59 lab=q}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1900 -180 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1840 -200 0 0 {name=l60 lab=set}
C {lab_pin.sym} 1840 -160 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1960 -180 0 0 {name=l62 lab=qb}
T {SR latch holds q through reset} 1840 -400 0 0 0.2 0.2 {}
