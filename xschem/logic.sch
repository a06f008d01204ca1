v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MDAC logic} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ph1}
C {ipin.sym} -200 20 0 0 {name=p2 lab=ph1e}
C {ipin.sym} -200 40 0 0 {name=p3 lab=ph2}
C {ipin.sym} -200 60 0 0 {name=p4 lab=force_d0}
C {ipin.sym} -200 80 0 0 {name=p5 lab=trim4}
C {ipin.sym} -200 100 0 0 {name=p6 lab=trim3}
C {ipin.sym} -200 120 0 0 {name=p7 lab=trim2}
C {ipin.sym} -200 140 0 0 {name=p8 lab=trim1}
C {ipin.sym} -200 160 0 0 {name=p9 lab=trim0}
C {ipin.sym} -200 180 0 0 {name=p10 lab=qh}
C {ipin.sym} -200 200 0 0 {name=p11 lab=qhb}
C {ipin.sym} -200 220 0 0 {name=p12 lab=ql}
C {ipin.sym} -200 240 0 0 {name=p13 lab=qlb}
C {opin.sym} 0 260 0 0 {name=p14 lab=s1}
C {opin.sym} 0 280 0 0 {name=p15 lab=s1b}
C {opin.sym} 0 300 0 0 {name=p16 lab=s1e}
C {opin.sym} 0 320 0 0 {name=p17 lab=s2}
C {opin.sym} 0 340 0 0 {name=p18 lab=s2b}
C {opin.sym} 0 360 0 0 {name=p19 lab=rp}
C {opin.sym} 0 380 0 0 {name=p20 lab=rpb}
C {opin.sym} 0 400 0 0 {name=p21 lab=rm}
C {opin.sym} 0 420 0 0 {name=p22 lab=rmb}
C {opin.sym} 0 440 0 0 {name=p23 lab=rz}
C {opin.sym} 0 460 0 0 {name=p24 lab=rzb}
C {opin.sym} 0 480 0 0 {name=p25 lab=k0}
C {opin.sym} 0 500 0 0 {name=p26 lab=k1}
C {opin.sym} 0 520 0 0 {name=p27 lab=k2}
C {opin.sym} 0 540 0 0 {name=p28 lab=k3}
C {opin.sym} 0 560 0 0 {name=p29 lab=k4}
C {opin.sym} 0 580 0 0 {name=p30 lab=k5}
C {opin.sym} 0 600 0 0 {name=p31 lab=k6}
C {opin.sym} 0 620 0 0 {name=p32 lab=k7}
C {opin.sym} 0 640 0 0 {name=p33 lab=k8}
C {opin.sym} 0 660 0 0 {name=p34 lab=k9}
C {opin.sym} 0 680 0 0 {name=p35 lab=k10}
C {opin.sym} 0 700 0 0 {name=p36 lab=k11}
C {opin.sym} 0 720 0 0 {name=p37 lab=k12}
C {opin.sym} 0 740 0 0 {name=p38 lab=k13}
C {opin.sym} 0 760 0 0 {name=p39 lab=k14}
C {opin.sym} 0 780 0 0 {name=p40 lab=k15}
C {opin.sym} 0 800 0 0 {name=p41 lab=k0b}
C {opin.sym} 0 820 0 0 {name=p42 lab=k1b}
C {opin.sym} 0 840 0 0 {name=p43 lab=k2b}
C {opin.sym} 0 860 0 0 {name=p44 lab=k3b}
C {opin.sym} 0 880 0 0 {name=p45 lab=k4b}
C {opin.sym} 0 900 0 0 {name=p46 lab=k5b}
C {opin.sym} 0 920 0 0 {name=p47 lab=k6b}
C {opin.sym} 0 940 0 0 {name=p48 lab=k7b}
C {opin.sym} 0 960 0 0 {name=p49 lab=k8b}
C {opin.sym} 0 980 0 0 {name=p50 lab=k9b}
C {opin.sym} 0 1000 0 0 {name=p51 lab=k10b}
C {opin.sym} 0 1020 0 0 {name=p52 lab=k11b}
C {opin.sym} 0 1040 0 0 {name=p53 lab=k12b}
C {opin.sym} 0 1060 0 0 {name=p54 lab=k13b}
C {opin.sym} 0 1080 0 0 {name=p55 lab=k14b}
C {opin.sym} 0 1100 0 0 {name=p56 lab=k15b}
C {opin.sym} 0 1120 0 0 {name=p57 lab=clkc}
C {opin.sym} 0 1140 0 0 {name=p58 lab=dp}
C {opin.sym} 0 1160 0 0 {name=p59 lab=dm}
C {iopin.sym} -200 1180 0 0 {name=p60 lab=vdd}
C {iopin.sym} -200 1200 0 0 {name=p61 lab=vss}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 400 0 0 0 {name=xs1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 0 0 0 {name=l1 lab=s1}
C {lab_pin.sym} 360 0 0 0 {name=l2 lab=ph1}
T {drives both input boosters} 440 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 0 0 0 {name=xs1b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 0 0 0 {name=l3 lab=s1b}
C {lab_pin.sym} 660 0 0 0 {name=l4 lab=ph1}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1000 0 0 0 {name=xs1e VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 0 0 0 {name=l5 lab=s1e}
C {lab_pin.sym} 960 0 0 0 {name=l6 lab=ph1e}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1300 0 0 0 {name=xs2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1340 0 0 0 {name=l7 lab=s2}
C {lab_pin.sym} 1260 0 0 0 {name=l8 lab=ph2}
T {drives the flip and reset switches} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1600 0 0 0 {name=xs2b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1640 0 0 0 {name=l9 lab=s2b}
C {lab_pin.sym} 1560 0 0 0 {name=l10 lab=ph2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1900 0 0 0 {name=xclkc VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1940 0 0 0 {name=l11 lab=clkc}
C {lab_pin.sym} 1860 0 0 0 {name=l12 lab=ph1e}
T {comparator clock, latches on the ph1e fall} 1940 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 0 0 0 {name=xforce VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2240 0 0 0 {name=l13 lab=force_off}
C {lab_pin.sym} 2160 0 0 0 {name=l14 lab=force_d0}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2500 0 0 0 {name=xdp VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2560 0 0 0 {name=l15 lab=dp}
C {lab_pin.sym} 2440 -20 0 0 {name=l16 lab=qh}
C {lab_pin.sym} 2440 20 0 0 {name=l17 lab=force_off}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 400 200 0 0 {name=xdm VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 200 0 0 {name=l18 lab=dm}
C {lab_pin.sym} 340 160 0 0 {name=l19 lab=qh}
C {lab_pin.sym} 340 200 0 0 {name=l20 lab=ql}
C {lab_pin.sym} 340 240 0 0 {name=l21 lab=force_d0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 700 200 0 0 {name=xdz VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 200 0 0 {name=l22 lab=dz}
C {lab_pin.sym} 640 180 0 0 {name=l23 lab=dp}
C {lab_pin.sym} 640 220 0 0 {name=l24 lab=dm}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 200 0 0 {name=xfree_p VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 200 0 0 {name=l25 lab=free_p}
C {lab_pin.sym} 940 180 0 0 {name=l26 lab=rm}
C {lab_pin.sym} 940 220 0 0 {name=l27 lab=rz}
T {each switch waits for the other two to open} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 200 0 0 {name=xfree_m VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1360 200 0 0 {name=l28 lab=free_m}
C {lab_pin.sym} 1240 180 0 0 {name=l29 lab=rp}
C {lab_pin.sym} 1240 220 0 0 {name=l30 lab=rz}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 200 0 0 {name=xfree_z VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1660 200 0 0 {name=l31 lab=free_z}
C {lab_pin.sym} 1540 180 0 0 {name=l32 lab=rp}
C {lab_pin.sym} 1540 220 0 0 {name=l33 lab=rm}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1900 200 0 0 {name=xsel_p VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1960 200 0 0 {name=l34 lab=select_p}
C {lab_pin.sym} 1840 160 0 0 {name=l35 lab=s2}
C {lab_pin.sym} 1840 200 0 0 {name=l36 lab=dp}
C {lab_pin.sym} 1840 240 0 0 {name=l37 lab=free_p}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2200 200 0 0 {name=xsel_m VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2260 200 0 0 {name=l38 lab=select_m}
C {lab_pin.sym} 2140 160 0 0 {name=l39 lab=s2}
C {lab_pin.sym} 2140 200 0 0 {name=l40 lab=dm}
C {lab_pin.sym} 2140 240 0 0 {name=l41 lab=free_m}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2500 200 0 0 {name=xsel_z VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2560 200 0 0 {name=l42 lab=select_z}
C {lab_pin.sym} 2440 160 0 0 {name=l43 lab=s2}
C {lab_pin.sym} 2440 200 0 0 {name=l44 lab=dz}
C {lab_pin.sym} 2440 240 0 0 {name=l45 lab=free_z}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 400 400 0 0 {name=xrpb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 400 0 0 {name=l46 lab=rpb}
C {lab_pin.sym} 360 400 0 0 {name=l47 lab=select_p}
T {rp is taken after rpb, so it opens last} 440 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 700 400 0 0 {name=xrp VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 400 0 0 {name=l48 lab=rp}
C {lab_pin.sym} 660 400 0 0 {name=l49 lab=rpb}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1000 400 0 0 {name=xrmb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 400 0 0 {name=l50 lab=rmb}
C {lab_pin.sym} 960 400 0 0 {name=l51 lab=select_m}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1300 400 0 0 {name=xrm VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1340 400 0 0 {name=l52 lab=rm}
C {lab_pin.sym} 1260 400 0 0 {name=l53 lab=rmb}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 1600 400 0 0 {name=xrzb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1640 400 0 0 {name=l54 lab=rzb}
C {lab_pin.sym} 1560 400 0 0 {name=l55 lab=select_z}
T {two 96u vcm PMOS gates} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1900 400 0 0 {name=xrz VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1940 400 0 0 {name=l56 lab=rz}
C {lab_pin.sym} 1860 400 0 0 {name=l57 lab=rzb}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2200 400 0 0 {name=xcd VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2260 400 0 0 {name=l58 lab=c_and_d}
C {lab_pin.sym} 2140 380 0 0 {name=l59 lab=trim2}
C {lab_pin.sym} 2140 420 0 0 {name=l60 lab=trim1}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2500 400 0 0 {name=xcod VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2560 400 0 0 {name=l61 lab=c_or_d}
C {lab_pin.sym} 2440 380 0 0 {name=l62 lab=trim2}
C {lab_pin.sym} 2440 420 0 0 {name=l63 lab=trim1}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 400 600 0 0 {name=xboc VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 600 0 0 {name=l64 lab=b_or_c}
C {lab_pin.sym} 340 580 0 0 {name=l65 lab=trim3}
C {lab_pin.sym} 340 620 0 0 {name=l66 lab=trim2}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 700 600 0 0 {name=xbcd VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 600 0 0 {name=l67 lab=b_or_c_or_d}
C {lab_pin.sym} 640 560 0 0 {name=l68 lab=trim3}
C {lab_pin.sym} 640 600 0 0 {name=l69 lab=trim2}
C {lab_pin.sym} 640 640 0 0 {name=l70 lab=trim1}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1000 600 0 0 {name=xbcda VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 600 0 0 {name=l71 lab=b_or_cd}
C {lab_pin.sym} 940 580 0 0 {name=l72 lab=trim3}
C {lab_pin.sym} 940 620 0 0 {name=l73 lab=c_and_d}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1300 600 0 0 {name=xk0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1340 600 0 0 {name=l74 lab=k0}
C {lab_pin.sym} 1260 600 0 0 {name=l75 lab=trim0}
T {one unit on the LSB} 1340 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or4_1.sym} 1600 600 0 0 {name=xk1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1660 600 0 0 {name=l76 lab=k1}
C {lab_pin.sym} 1540 540 0 0 {name=l77 lab=trim4}
C {lab_pin.sym} 1540 580 0 0 {name=l78 lab=trim3}
C {lab_pin.sym} 1540 620 0 0 {name=l79 lab=trim2}
C {lab_pin.sym} 1540 660 0 0 {name=l80 lab=trim1}
T {segment j is on when trim4..trim1 >= j} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 1900 600 0 0 {name=xk2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1960 600 0 0 {name=l81 lab=k2}
C {lab_pin.sym} 1840 560 0 0 {name=l82 lab=trim4}
C {lab_pin.sym} 1840 600 0 0 {name=l83 lab=trim3}
C {lab_pin.sym} 1840 640 0 0 {name=l84 lab=trim2}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 2200 600 0 0 {name=xk3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2260 600 0 0 {name=l85 lab=k3}
C {lab_pin.sym} 2140 560 0 0 {name=l86 lab=trim4}
C {lab_pin.sym} 2140 600 0 0 {name=l87 lab=trim3}
C {lab_pin.sym} 2140 640 0 0 {name=l88 lab=c_and_d}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2500 600 0 0 {name=xk4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2560 600 0 0 {name=l89 lab=k4}
C {lab_pin.sym} 2440 580 0 0 {name=l90 lab=trim4}
C {lab_pin.sym} 2440 620 0 0 {name=l91 lab=trim3}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 400 800 0 0 {name=xk5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 800 0 0 {name=l92 lab=k5}
C {lab_pin.sym} 320 760 0 0 {name=l93 lab=trim3}
C {lab_pin.sym} 320 800 0 0 {name=l94 lab=c_or_d}
C {lab_pin.sym} 320 840 0 0 {name=l95 lab=trim4}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 700 800 0 0 {name=xk6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 780 800 0 0 {name=l96 lab=k6}
C {lab_pin.sym} 620 760 0 0 {name=l97 lab=trim3}
C {lab_pin.sym} 620 800 0 0 {name=l98 lab=trim2}
C {lab_pin.sym} 620 840 0 0 {name=l99 lab=trim4}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 1000 800 0 0 {name=xk7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1080 800 0 0 {name=l100 lab=k7}
C {lab_pin.sym} 920 760 0 0 {name=l101 lab=trim3}
C {lab_pin.sym} 920 800 0 0 {name=l102 lab=c_and_d}
C {lab_pin.sym} 920 840 0 0 {name=l103 lab=trim4}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1300 800 0 0 {name=xk8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1340 800 0 0 {name=l104 lab=k8}
C {lab_pin.sym} 1260 800 0 0 {name=l105 lab=trim4}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1600 800 0 0 {name=xk9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1660 800 0 0 {name=l106 lab=k9}
C {lab_pin.sym} 1540 780 0 0 {name=l107 lab=trim4}
C {lab_pin.sym} 1540 820 0 0 {name=l108 lab=b_or_c_or_d}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1900 800 0 0 {name=xk10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1960 800 0 0 {name=l109 lab=k10}
C {lab_pin.sym} 1840 780 0 0 {name=l110 lab=trim4}
C {lab_pin.sym} 1840 820 0 0 {name=l111 lab=b_or_c}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2200 800 0 0 {name=xk11 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2260 800 0 0 {name=l112 lab=k11}
C {lab_pin.sym} 2140 780 0 0 {name=l113 lab=trim4}
C {lab_pin.sym} 2140 820 0 0 {name=l114 lab=b_or_cd}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2500 800 0 0 {name=xk12 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2560 800 0 0 {name=l115 lab=k12}
C {lab_pin.sym} 2440 780 0 0 {name=l116 lab=trim4}
C {lab_pin.sym} 2440 820 0 0 {name=l117 lab=trim3}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 400 1000 0 0 {name=xk13 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 1000 0 0 {name=l118 lab=k13}
C {lab_pin.sym} 340 960 0 0 {name=l119 lab=trim4}
C {lab_pin.sym} 340 1000 0 0 {name=l120 lab=trim3}
C {lab_pin.sym} 340 1040 0 0 {name=l121 lab=c_or_d}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 700 1000 0 0 {name=xk14 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 1000 0 0 {name=l122 lab=k14}
C {lab_pin.sym} 640 960 0 0 {name=l123 lab=trim4}
C {lab_pin.sym} 640 1000 0 0 {name=l124 lab=trim3}
C {lab_pin.sym} 640 1040 0 0 {name=l125 lab=trim2}
C {sg13g2_stdcells/sg13g2_and4_1.sym} 1000 1000 0 0 {name=xk15 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 1000 0 0 {name=l126 lab=k15}
C {lab_pin.sym} 940 940 0 0 {name=l127 lab=trim4}
C {lab_pin.sym} 940 980 0 0 {name=l128 lab=trim3}
C {lab_pin.sym} 940 1020 0 0 {name=l129 lab=trim2}
C {lab_pin.sym} 940 1060 0 0 {name=l130 lab=trim1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 1000 0 0 {name=xk0b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1340 1000 0 0 {name=l131 lab=k0b}
C {lab_pin.sym} 1260 1000 0 0 {name=l132 lab=k0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 1000 0 0 {name=xk1b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1640 1000 0 0 {name=l133 lab=k1b}
C {lab_pin.sym} 1560 1000 0 0 {name=l134 lab=k1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1900 1000 0 0 {name=xk2b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1940 1000 0 0 {name=l135 lab=k2b}
C {lab_pin.sym} 1860 1000 0 0 {name=l136 lab=k2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 1000 0 0 {name=xk3b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2240 1000 0 0 {name=l137 lab=k3b}
C {lab_pin.sym} 2160 1000 0 0 {name=l138 lab=k3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2500 1000 0 0 {name=xk4b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2540 1000 0 0 {name=l139 lab=k4b}
C {lab_pin.sym} 2460 1000 0 0 {name=l140 lab=k4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 1200 0 0 {name=xk5b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 1200 0 0 {name=l141 lab=k5b}
C {lab_pin.sym} 360 1200 0 0 {name=l142 lab=k5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 1200 0 0 {name=xk6b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 1200 0 0 {name=l143 lab=k6b}
C {lab_pin.sym} 660 1200 0 0 {name=l144 lab=k6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 1200 0 0 {name=xk7b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 1200 0 0 {name=l145 lab=k7b}
C {lab_pin.sym} 960 1200 0 0 {name=l146 lab=k7}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 1200 0 0 {name=xk8b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1340 1200 0 0 {name=l147 lab=k8b}
C {lab_pin.sym} 1260 1200 0 0 {name=l148 lab=k8}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 1200 0 0 {name=xk9b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1640 1200 0 0 {name=l149 lab=k9b}
C {lab_pin.sym} 1560 1200 0 0 {name=l150 lab=k9}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1900 1200 0 0 {name=xk10b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1940 1200 0 0 {name=l151 lab=k10b}
C {lab_pin.sym} 1860 1200 0 0 {name=l152 lab=k10}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 1200 0 0 {name=xk11b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2240 1200 0 0 {name=l153 lab=k11b}
C {lab_pin.sym} 2160 1200 0 0 {name=l154 lab=k11}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2500 1200 0 0 {name=xk12b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2540 1200 0 0 {name=l155 lab=k12b}
C {lab_pin.sym} 2460 1200 0 0 {name=l156 lab=k12}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 1400 0 0 {name=xk13b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 1400 0 0 {name=l157 lab=k13b}
C {lab_pin.sym} 360 1400 0 0 {name=l158 lab=k13}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 1400 0 0 {name=xk14b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 1400 0 0 {name=l159 lab=k14b}
C {lab_pin.sym} 660 1400 0 0 {name=l160 lab=k14}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 1400 0 0 {name=xk15b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 1400 0 0 {name=l161 lab=k15b}
C {lab_pin.sym} 960 1400 0 0 {name=l162 lab=k15}
