* AURIS load stage

* The input network of the next stage: the same switches, array, comparators, ladder, bias and
* logic as auris, with no amplifier. It samples on ph2 and ph2e of the stage it loads, so its
* own sample-phase inputs take those phases.
.subckt load_stage vinp vinn refp refn vcm ibias ph1 ph1e ph2 vdd vss

* amplifier side held at vcm
* No amplifier follows this network, so its flip and reset switches end on vcm.
xbias ibias vbn vbcn vbp vbcp vbref v1ref vcmi vdd vss vss vdd vss vdd vbref2 bias

* sampling network
* The next stage's trim code is static, so its unit lines are tied at code 16 instead of
* being decoded. A decoder would only add devices to every time step.
xarray vss xp xn tp tn bfp bfn bsp bsn bcp bcn u0p u1p u2p u3p u4p u5p u6p u7p u8p u9p u10p u11p
+ u12p u13p u14p u15p u16p u17p u18p u19p u20p u21p u22p u23p u24p u25p u26p u27p u28p u29p u30p u0n
+ u1n u2n u3n u4n u5n u6n u7n u8n u9n u10n u11n u12n u13n u14n u15n u16n u17n u18n u19n u20n u21n
+ u22n u23n u24n u25n u26n u27n u28n u29n u30n cap_array
xswitches vdd vss vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vinp vinn vcm vcm vcm vcm
+ refp refn vcm vcmi xp xn tp tn bfp bfn bsp bsn bcp bcn u0p u1p u2p u3p u4p u5p u6p u7p u8p u9p
+ u10p u11p u12p u13p u14p u15p u16p u17p u18p u19p u20p u21p u22p u23p u24p u25p u26p u27p u28p
+ u29p u30p u0n u1n u2n u3n u4n u5n u6n u7n u8n u9n u10n u11n u12n u13n u14n u15n u16n u17n u18n
+ u19n u20n u21n u22n u23n u24n u25n u26n u27n u28n u29n u30n s1 s1b s1e s2 s2b rp rpb rm rmb rz rzb
+ switches

* sub-ADC
xcomp_high vinp vinn t5 t3 clkc qh qhb vdd vss comparator
xcomp_low vinp vinn t3 t5 clkc ql qlb vdd vss comparator
* ladder held on, since the load stage is never powered down
xladder refp refn t3 t5 vss vdd vss ladder

* phases and decision
xlogic ph1 ph1e ph2 vss vss vss qh qhb ql qlb s1 s1b s1e s2 s2b rp rpb rm rmb rz rzb clkc dp dm
+ fastb pdb vdd vss logic

* estimated wire loads
cw_vinp vinp vss 15f
cw_vinn vinn vss 15f
.ends load_stage
