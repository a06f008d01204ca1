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
C {ipin.sym} -200 80 0 0 {name=p62 lab=fast}
C {ipin.sym} -200 100 0 0 {name=p63 lab=pd}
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
C {opin.sym} 0 1120 0 0 {name=p57 lab=clkc}
C {opin.sym} 0 1140 0 0 {name=p58 lab=dp}
C {opin.sym} 0 1160 0 0 {name=p59 lab=dm}
C {opin.sym} 0 1180 0 0 {name=p64 lab=fastb}
C {opin.sym} 0 1200 0 0 {name=p65 lab=pdb}
C {iopin.sym} -200 1180 0 0 {name=p60 lab=vdd}
C {iopin.sym} -200 1200 0 0 {name=p61 lab=vss}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 400 0 0 0 {name=xs1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 0 0 0 {name=l1 lab=s1}
C {lab_pin.sym} 360 0 0 0 {name=l2 lab=ph1g}
T {drives both input boosters} 440 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 0 0 0 {name=xs1b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 0 0 0 {name=l3 lab=s1b}
C {lab_pin.sym} 660 0 0 0 {name=l4 lab=ph1g}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1000 0 0 0 {name=xs1e VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 0 0 0 {name=l5 lab=s1e}
C {lab_pin.sym} 960 0 0 0 {name=l6 lab=ph1eg}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1300 0 0 0 {name=xs2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1340 0 0 0 {name=l7 lab=s2}
C {lab_pin.sym} 1260 0 0 0 {name=l8 lab=ph2g}
T {drives the flip and reset switches} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1600 0 0 0 {name=xs2b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1640 0 0 0 {name=l9 lab=s2b}
C {lab_pin.sym} 1560 0 0 0 {name=l10 lab=ph2g}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1900 0 0 0 {name=xclkc VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1940 0 0 0 {name=l11 lab=clkc}
C {lab_pin.sym} 1860 0 0 0 {name=l12 lab=s1e}
T {comparator clock, fires only once s1e has opened the summing nodes} 1940 40 0 0 0.2 0.2 {}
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

T {mode lines} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 -400 0 0 {name=xpdb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 -400 0 0 {name=l78 lab=pdb}
C {lab_pin.sym} 360 -400 0 0 {name=l79 lab=pd}
T {full swing, also meant for the ladder's switch} 440 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 -400 0 0 {name=xfastb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 -400 0 0 {name=l80 lab=fastb}
C {lab_pin.sym} 660 -400 0 0 {name=l81 lab=fast}

T {phases gated by pd} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 400 -200 0 0 {name=xph1g VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 -200 0 0 {name=l82 lab=ph1g}
C {lab_pin.sym} 340 -220 0 0 {name=l83 lab=ph1}
C {lab_pin.sym} 340 -180 0 0 {name=l84 lab=pdb}
T {every phase passes one gate, so their order is kept} 440 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1000 -200 0 0 {name=xph1eg VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 -200 0 0 {name=l85 lab=ph1eg}
C {lab_pin.sym} 940 -220 0 0 {name=l86 lab=ph1e}
C {lab_pin.sym} 940 -180 0 0 {name=l87 lab=pd}
T {s1e held high in power-down, which holds clkc low} 1040 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1300 -200 0 0 {name=xph2g VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1360 -200 0 0 {name=l88 lab=ph2g}
C {lab_pin.sym} 1240 -220 0 0 {name=l89 lab=ph2}
C {lab_pin.sym} 1240 -180 0 0 {name=l90 lab=pdb}
