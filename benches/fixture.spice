* Stage testbench fixture

* Solve with KLU. On the stage it runs about 10 % faster than the default solver with the same
* figures within 0.0003 mV, and it finds the wake-up testbench's standby operating point at
* ss_cold where the default solver failed (design notes).
.option klu

* references through 5 ohm
vrefp refp_src 0 {vcm + vref/2}
rrefp refp_src refp 5
vrefn refn_src 0 {vcm - vref/2}
rrefn refn_src refn 5
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 5
vrefpl refpl_src 0 {vcm + vref/2}
rrefpl refpl_src refpl 5
vrefnl refnl_src 0 {vcm - vref/2}
rrefnl refnl_src refnl 5
vvcml vcml_src 0 {vcm}
rvcml vcml_src vcml 5

* bias currents with 10 Mohm in parallel
ibias vdd ibias {ibias}
rbias vdd ibias 10meg
ibiasl vddl ibiasl {ibias}
rbiasl vddl ibiasl 10meg

* input through 50 ohm per side, or source_ohms
.param source_ohms=50
rinp srcp vinp {source_ohms}
rinn srcn vinn {source_ohms}

* trim code and forced decision
vtrim4 trim4 0 {vdd*(floor(trimcode/16) - 2*floor(trimcode/32))}
vtrim3 trim3 0 {vdd*(floor(trimcode/8) - 2*floor(trimcode/16))}
vtrim2 trim2 0 {vdd*(floor(trimcode/4) - 2*floor(trimcode/8))}
vtrim1 trim1 0 {vdd*(floor(trimcode/2) - 2*floor(trimcode/4))}
vtrim0 trim0 0 {vdd*(trimcode - 2*floor(trimcode/2))}
vforce force_d0 0 {vdd*forced}

* modes, both low unless a testbench sets them
* pd stays at its level until the time wake, where it falls.
.param fast=0 pd=0 wake=1
vfast fast 0 {vdd*fast}
vpd pd 0 pwl(0 {vdd*pd} {wake} {vdd*pd} {wake + 100p} 0)

* pins written by pins.spice
.save v(vinp) v(vinn) v(voutp) v(voutn) v(refp) v(refn) v(dp) v(dm) v(ph1e) v(ph2e) v(vdd) v(vcm)
+ v(refp_src) v(refn_src) v(vcm_src) i(vvdd) i(vrefp) i(vrefn) i(vvcm)

* stage and the next stage's input network
xdut vinp vinn voutp voutn refp refn vcm ibias ph1 ph1e ph2 force_d0 fast pd
+ trim4 trim3 trim2 trim1 trim0 dp dm vdd 0 auris
xload voutp voutn refpl refnl vcml ibiasl ph2 ph2e ph1 vddl 0 load_stage

* comparator latches held during the operating point
* Each SR latch is bistable. On one mismatch draw the operating point converged only once
* the latches were given a state.
.ic v(xdut.qh)=0 v(xdut.qhb)={vdd} v(xdut.ql)={vdd} v(xdut.qlb)=0
.ic v(xload.qh)=0 v(xload.qhb)={vdd} v(xload.ql)={vdd} v(xload.qlb)=0
