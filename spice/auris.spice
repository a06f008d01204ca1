* AURIS residue stage

.subckt auris vinp vinn voutp voutn refp refn vcm ibias ph1 ph1e ph2 force_d0 fast pd
+ trim4 trim3 trim2 trim1 trim0 dp dm vdd vss

* amplifier and its two common-mode loops
* The summing node xp feeds the inverting input, so Cf from voutp closes a negative loop.
xota xn xp v1p v1n voutp voutn cm1 cm2 vbn vbcn vbp vbcp vdd vss pdb ota
xcmfb_out voutp voutn vcm vbref2 cm2 s1 s1b s2 s2b vdd vss pdb cmfb
xcmfb_first v1p v1n v1ref vbref cm1 s1 s1b s2 s2b vdd vss pdb cmfb

* bias, with the fast leg and the power-down switches
* The output loop refreshes against vbref2, which follows the output stage's own current in
* fast mode, while the first-stage loop keeps vbref.
xbias ibias vbn vbcn vbp vbcp vbref v1ref vcmi vdd vss fast fastb pd pdb vbref2 bias

* sampling network
xarray vss xp xn tp tn bfp bfn bsp bsn bcp bcn u0p u1p u2p u3p u4p u5p u6p u7p u8p u9p u10p u11p
+ u12p u13p u14p u15p u16p u17p u18p u19p u20p u21p u22p u23p u24p u25p u26p u27p u28p u29p u30p u0n
+ u1n u2n u3n u4n u5n u6n u7n u8n u9n u10n u11n u12n u13n u14n u15n u16n u17n u18n u19n u20n u21n
+ u22n u23n u24n u25n u26n u27n u28n u29n u30n cap_array
xswitches vdd vss k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 k16 k17 k18 k19 k20 k21 k22
+ k23 k24 k25 k26 k27 k28 k29 k30 k0b k1b k2b k3b k4b k5b k6b k7b k8b k9b k10b k11b k12b k13b k14b
+ k15b k16b k17b k18b k19b k20b k21b k22b k23b k24b k25b k26b k27b k28b k29b k30b vinp vinn voutp
+ voutn v1p v1n refp refn vcm vcmi xp xn tp tn bfp bfn bsp bsn bcp bcn u0p u1p u2p u3p u4p u5p u6p
+ u7p u8p u9p u10p u11p u12p u13p u14p u15p u16p u17p u18p u19p u20p u21p u22p u23p u24p u25p u26p
+ u27p u28p u29p u30p u0n u1n u2n u3n u4n u5n u6n u7n u8n u9n u10n u11n u12n u13n u14n u15n u16n
+ u17n u18n u19n u20n u21n u22n u23n u24n u25n u26n u27n u28n u29n u30n s1 s1b s1e s2 s2b rp rpb rm
+ rmb rz rzb switches

* sub-ADC
xcomp_high vinp vinn t5 t3 clkc qh qhb vdd vss comparator
xcomp_low vinp vinn t3 t5 clkc ql qlb vdd vss comparator
* pd opens the ladder's own switches at refp and refn
xladder refp refn t3 t5 pd pdb vss ladder

* phases and decision
* pd and pdb are full swing, for the ladder's own switch
xlogic ph1 ph1e ph2 force_d0 fast pd qh qhb ql qlb s1 s1b s1e s2 s2b rp rpb rm rmb rz rzb clkc dp dm
+ fastb pdb vdd vss logic

* trim code to 31 unit lines
xdecoder vdd vss trim4 trim3 trim2 trim1 trim0 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15
+ k16 k17 k18 k19 k20 k21 k22 k23 k24 k25 k26 k27 k28 k29 k30 k0b k1b k2b k3b k4b k5b k6b k7b k8b
+ k9b k10b k11b k12b k13b k14b k15b k16b k17b k18b k19b k20b k21b k22b k23b k24b k25b k26b k27b k28b
+ k29b k30b thermometer

* reference decoupling
xdecap refp refn vcm vss decap

* estimated wire loads
* Each value is a route length estimate at about 0.1 fF/um on Metal2 to Metal4. The array nets
* carry none, since the extracted array brings its own wiring.
cw_voutp voutp vss 20f
cw_voutn voutn vss 20f
cw_v1p v1p vss 5f
cw_v1n v1n vss 5f
cw_vinp vinp vss 15f
cw_vinn vinn vss 15f
cw_t3 t3 vss 10f
cw_t5 t5 vss 10f
cw_vcmi vcmi vss 10f
cw_s1 s1 vss 15f
cw_s1b s1b vss 15f
cw_s1e s1e vss 10f
cw_s2 s2 vss 15f
cw_s2b s2b vss 15f
cw_clkc clkc vss 8f
.ends auris
