Design notes
============

Each note is a design failure met while building AURIS, with its cause and its fix. The
figures come from scratch runs at the corner named, on the schematic.

OTA and common-mode loops
-------------------------

Floating nodes pulled by leakage in the loop testbench
   The summing nodes and both CMFB control nodes have no DC path. Through 1 Tohm the gmin
   conductance won, and through 1 Gohm gate and junction leakage still moved the common mode by
   about 40 mV. The loop testbench now sets each such node through 100 Mohm in series with a
   source that holds the voltage the capacitors hold in operation.

Start-up deadlock in the bias
   vbcn was derived from vbp while the vbp leg's cascode needed vbcn, so the mirror had a
   zero-current state. The NMOS mirror legs are now cascoded from a stacked input diode.

Mirror error of about 25 %
   Replicas with narrower fingers than the devices they copied carried less current. Every
   mirror now uses the finger width of the device it copies.

Cascode in triode at ff_hot
   The folding node sat at about 0.34 V with the first-stage output at 0.38 V, which cut A0 to
   54 dB. vbcn now tracks the sink's saturation voltage through a triode replica, and a denser
   second-stage NMOS lifts the first-stage output.

First-stage gain of only 46 dB
   Short sinks and cascodes. They are now 2 um and 1 um long.

GBW of 38 MHz at ss_hot
   Cc was too large. It is now 1.15 pF, with Rz raised to 2.3 kohm to keep the phase margin.

Common-mode start-up longer than ten cycles
   The refresh capacitors were small against the sense capacitors and the gates they drive. They
   are now 200 fF against 100 fF of sense capacitance.

``.noise`` without convergence
   The input source had no AC value. The noise testbench has its own AC probe source.

Comparators and ladder
----------------------

Hysteresis of about 12.7 mV from the SR latch
   A NAND latch directly on the StrongARM outputs loaded the two sides differently, depending on
   the stored decision. An inverter now buffers each output (both are in the same state during
   reset) ahead of a NOR latch, and the error fell to about 2 mV.

Kickback on the ladder taps
   With 1 pF per tap and 4 um input devices, the tap common mode dropped 16 mV at the clock
   edge. The taps now carry 2 pF each.

Threshold sigma of 11.9 mV
   Input devices of 2 um by 0.5 um and minimum-length latch devices. The input devices are now
   4 um wide and the latch devices 0.3 um and 0.2 um long, which the speed margin allowed.

Vectors lost between transients
   ngspice drops a vector made after a transient at the next transient, so the comparator
   testbench makes every result it keeps before the first ``tran``.

Stage
-----

Operating point with mismatch
   With a mismatch seed the stage's operating point failed in gmin and source stepping and then
   in the transient operating point, because the CMFB control nodes, summing nodes and bridge
   nodes float. ``rshunt=1e12`` is set for every simulation. It leaks about 0.3 pA from a
   floating node, which moves a 1 pF node by well under 1 uV in a hold phase.

Trim testbench without a supply
   The first trim deck omitted the supply sources, and ngspice ran the unpowered stage without
   an error, giving a gain error of -100 %. The supplies are now part of every deck that
   includes the fixture.

Operating point with some mismatch seeds
   Even with ``rshunt`` the operating point failed on one seed at one trim code. The SR latches
   of the comparators are bistable, so the stage testbenches now hold their outputs with ``.ic``
   during the operating point and release them for the transient.

Operating point with every phase low
   The first clock sources rose from 0 V at t = 0, so the operating point was solved with every
   phase low: summing and bridge nodes floating and the comparators evaluating. On several
   mismatch seeds no solution was found. ph1 and ph1e now start high, and the operating point
   is that of the sample phase.

Switches and array
------------------

Flip and reset switches as plain gates at ss_cold
   A plain transmission gate at mid-rail measures about 214 kohm um at 1.08 V and -40 C, so a
   flip switch of 0.5 kohm would need about 430 um per device and put about 0.5 pF on each OTA
   output. The flip switches and both reset switches now have a bootstrapped NMOS gate, like
   the input switches, instead of the weak-inversion sizing that the architecture assumed. Their
   boosters draw a few fC from the OTA outputs when they turn on, which the hold phase settles
   out.

Booster latched on in hold
   The pull-down on the boosted gate won against a 0.5 um release PMOS, so the gate stayed at
   1.5 V. The pull-down is now a weak 0.3/1 um device and the release device is 1 um wide.

Booster bottom plate below ground at the start of track
   The bottom plate went to -0.2 V, which put 1.52 V across one device at ff_hot. An NMOS on
   the on-phase now holds the bottom plate on the signal.

Booster capacitors too small
   With 100 fF and 60 fF, the flip and reset gates had only 0.80 to 0.85 V of drive at ss_cold
   (flip 495 ohm, reset 1.43 kohm). The capacitors are now 250 fF and 150 fF, with a 3 um reset
   NMOS.

Operating point of the switch and array testbenches at ss_cold
   Booster and bridge nodes float at DC. Both testbenches set ``rshunt=1e10``. A value of 1e9
   was too strong, because the shunts on the 33 plates of each bridge node lowered the step by
   0.6 %.

Vectors lost in control loops
   Vectors made in a loop vanish with the analysis plot, so the array testbench keeps its
   results in the const plot. ``meas ... par()`` does not work in control mode, so the switch
   testbench averages over windows instead.

Boosted switches dead after the thermometer trim
   With 31 trim units the port list of ``switches`` grew to 157 nodes, and the switch testbench
   showed 2 Mohm on the input switch at ss_cold while the stage missed its residue by 6 mV on
   full-scale steps. ngspice had replaced the node ``vdd``, which is also a parameter, by the
   text ``{vdd}`` on the long subcircuit call, because the node stood beyond about 370 characters
   of the line, so the boosters ran from a floating supply. The supplies now come first on the
   port lists of ``switches``, ``cap_array`` and ``thermometer``, and every node named like a
   parameter stands early on a long call line.

Open points
-----------

These were seen in scratch runs and are not fixed yet.

Trim range under mismatch
   With mismatch, four of the samples run at tt missed trim_down or trim_up (worst 1.38 %, per
   sample down and up 1.59/1.38, 1.58/1.46, 1.50/1.50 and 1.47/1.52 %). The Cs/Cf mismatch of
   the MIM model is about 0.087 % at one sigma, while centring leaves only 0.025 % of margin,
   and 31 steps of at most 0.1 % cap the reach at 1.55 %. The largest step reached 0.0997 % in
   those samples. The rows are judged on the nominal array in CI.

Booster overstress at ff_hot
   Inside the input booster, nodes reach 1.40 V with vdd at 1.32 V for about 54 ps at the rising
   edge of ph1. The junctions of every device on a boosted node, and the main switch's gate to
   substrate, see up to vin + vdd (about 2.2 V).

Comparator threshold against input common mode
   At ss_cold the threshold moves by about 0.8 mV for each mV between the input common mode and
   the ladder common mode (-12.6 mV at an input common mode of vcm + 20 mV and +18.5 mV at
   vcm - 20 mV, high threshold), against 5 mV in
   the threshold budget. Larger tap capacitors did not help, because tap kickback adds a part
   that depends on the input common mode. In the stage both common modes are vcm.

A0 margin at tt
   The OTA's DC gain is 75.9 dB against the 75 dB of its budget, limited by the sink's output
   conductance at its low Vds. The second-stage NMOS runs dense, with a Vdsat of 0.24 to 0.27 V,
   so the gain falls at a 0.35 V output.

Common-mode start-up at ss_cold
   The output common mode reaches vcm within 10 mV only after 9 cycles at ss_cold, and the
   count depends on the charge that the CMFB control nodes hold at power-up. A CI run whose
   start-up testbench took its operating point from ngspice's transient fallback counted 12
   cycles, against 9 from the ordinary operating point at zero supply, which the testbench now
   uses. The residue itself is right from the second cycle. The CMFB loop needs a faster pull-in
   at ss_cold to gain margin on the 10-cycle limit.

Settling at 10 MS/s depends on the start
   The stretch figure at 10 MS/s came out between 0.0002 and 0.85 mV in runs that differed only
   in the operating point, because three warm-up cycles of 100 ns leave the common-mode loops
   still settling when the fast and stretched runs part. The figure is not trustworthy until the
   testbench warms up for longer at that rate.
