Design notes
============

Each note is a design failure met while building AURIS, with its cause and its fix. The
figures come from scratch runs at the corner named, on the schematic.

OTA and common-mode loops
-------------------------

Phase margin of a loop past instability read as 355 deg
   With the Miller capacitors planted on the wrong outputs, the loop testbench took the phase at
   the unity-gain frequency as +175 deg and printed a margin of 355 deg, which met its row. A
   margin now wraps into one turn, so that loop reads -4.6 deg at tt and fails.

Floating nodes pulled by leakage in the loop testbench
   The summing nodes and both CMFB control nodes have no DC path. Through 1 Tohm the gmin
   conductance won, and through 1 Gohm gate and junction leakage still moved the common mode by
   about 40 mV. The loop testbench now sets each such node through 100 Mohm in series with a
   source that holds the voltage the capacitors hold in operation.

Miller fault stopped the loop testbench with no figure
   The first hold-phase loop testbench treated a loop that leads at 300 kHz as a failed
   measurement and quit, so a Miller capacitor on the wrong output gave no figure. The testbench
   now takes the worst margin over every fall through 0 dB, wraps it into one turn, and prints at
   most 0 deg for a loop that is not negative at 300 kHz. The fault reads -19.9 deg at tt.

Loop phase reversed below 10 kHz
   In the hold-phase network the 10 Mohm DC paths of the summing and control nodes take over the
   loop at low frequency with a ratio of 1, and the first-stage common-mode loop reads 180 deg
   there. The phase is referred to 300 kHz, above the corners of every DC path.

Summing nodes pulled off by a global rshunt
   A global rshunt in the loop testbench loaded the MIM model's internal nodes and pulled the
   summing nodes 0.1 V off vcmi. The floating nodes now get their own noiseless 10 Mohm paths to
   the voltages they hold in the clocked circuit.

Load-stage ladder at ff_hot
   The rppd ladder of the load stage returned NaN in Newton when the taps swung far off, and the
   hold-phase operating point failed at ss_hot and ff_hot. The taps are pinned through 1 kohm to
   their levels, which only set the load stage's thresholds. At -40 C the default solver still
   failed, so the loop testbench takes KLU, which the noise testbench cannot use.

Wire loads counted twice on the extracted array
   The first hold-phase network kept the estimated wire loads of the array nets on top of the
   extracted array. They were removed, as in the stage netlist.

Checks that passed on NaN
   A check written as ``if x > limit`` lets a NaN through. The loop and noise testbenches write
   every check as ``if not (x < limit)``.

rppd noise total in the noise summary
   For the kit's rppd, ngspice's per-device total in the noise summary reads the input-referred
   value (2.2 mV against 64 uV on a 1 pF reference). The noise testbench reads the body thermal
   noise part instead, and checks an rppd on 1 pF against kT/C (0.998).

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

Tap error from the first power-down switches
   With a 40u PMOS at refp and a 20u NMOS at refn, both 0.13 um long, the switches added about
   280 ohm to the ladder at ss_cold. The tap pair read -2.15 mV from Vref/4 and its common
   mode sat 1.0 mV above vcm, which took 43 % of the ladder's 5 mV. The PMOS is now 160u and
   the NMOS 120u, 27 and 28 ohm at ss_cold, and the pair reads -0.43 mV with its common mode
   within 0.03 mV. Both switches are off with a negative gate-source voltage, so the wider
   devices still leak only 0.4 nA at ff_hot.

Vectors lost between transients
   ngspice drops a vector made after a transient at the next transient, so the comparator
   testbench makes every result it keeps before the first ``tran``.

Comparator layout
-----------------

These figures come from the ``comparator_alone`` testbench at tt on the extracted cell.

Thin PMOS under the vdd tap
   LVS found three PMOS devices 30 nm wide with both terminals on vdd. The N+ tap under the
   core's vdd rail was drawn at fixed coordinates, and after the rows moved it overlapped the
   PMOS select and the ends of the PMOS gates. The tap is now placed from the rail and clears
   the PMOS select by 0.25 um.

Threshold error from the branch wiring
   The first extracted cell tripped 6.0 mV above +Vref/4, against 2.2 mV for the schematic. The
   left branch carried about 0.3 fF more wiring than the right, and deleting only the branch
   couplings to the input gates from the netlist moved the threshold by 6 mV, which is about
   16 mV for each fF of imbalance. The threshold row is now the signal row turned by 180
   degrees with left and right exchanged, the branch, latch and output tracks change places at
   the axis, and every latch NMOS has its source on the outer stripe of its unit.

Tail kickback on the inner gate tracks
   With inn and thn on the gate tracks beside the tail tracks, inn took 0.64 fF from the tail
   and inp 0.15 fF. In the stage's comparator testbench, where the inputs and taps are not ideal
   sources, both thresholds moved by about -7.7 mV on the mean of 20 samples, against -3.2 mV
   for the cell alone. The gate tracks now change places at the axis too, and the stage's
   nominal thresholds are -2.3 mV (high) and -3.6 mV (low), against +2.3 mV and -2.2 mV for the
   schematic.

Clock coupled to inp through Metal2 fringe
   Magic counts Metal2 fringe over several um. The clock track under the tail device put 0.1 fF
   on the lowest input track (inp) and almost none on inn. A vss line across the tail device now
   shields the input tracks, and clk reaches inp with 11 aF and inn with 6 aF.

Notches and small pads in the first drawing
   Via pads of 0.29 um on 0.2 um tracks left Metal2 notches under 0.21 um, single pads fell
   below the minimum areas of Metal1 to Metal3, and the shared latch gates narrowed from 0.3 um
   to 0.2 um below the contact (Gat.b). The tracks are now 0.29 um wide with square ends, the
   pads between vias are 0.29 um by 0.5 um, and the NMOS gate length runs up to the contact.

Select and grid errors
   Separate PMOS cells left pSD gaps under 0.31 um, the tap contacts missed their 0.07 um
   enclosure at the ends, and a via on an inverter input sat off the 5 nm grid. One pSD now
   covers the PMOS row, the tap contacts are counted with their enclosure, and every coordinate
   lies on the 5 nm grid.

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

Common-mode start-up from either rail
   With the clocks following the supply ramp, the stage started within 9 cycles at ss_cold when
   the CMFB control nodes began at vss, but its output common mode was still 14 mV off after 12
   cycles when they began at vdd. The 200 fF refresh capacitors shared charge with about 950 fF
   on each control node (sense capacitors and the gates of the second-stage loads), and their
   0.5 um switches did not finish a refresh within a phase. The refresh capacitors are now
   600 fF. Switches of 2 um and 4 um started the stage in 5 and 4 cycles at ss_cold, but at ff
   and -40 C they injected enough charge to hold the output common mode 11.6 mV from vcm, beyond
   the 10 mV that the start-up testbench accepts. With 1 um and 2 um switches the stage starts
   in 5 cycles at ss_cold and 7 at ff and -40 C, and the common mode settles within 5 mV.

Trim range under mismatch
   The reach of the trim about Cs = Cf missed 1.5 % on all four mismatch samples at tt (worst
   1.38 %), since the Cs/Cf mismatch of about 0.09 % at one sigma exceeds the 0.025 % of
   centring margin. The reach is now taken about the part's own centre, halfway between codes
   15 and 16, and every one of eight draws at ss_cold and ff_hot holds it (``runs/mc_array.txt``).

Trim search hung at its end
   The production trim drives one ngspice process in pipe mode, and ``quit`` there waits for a
   confirmation, so the process never ended. The search now sends ``set noaskquit`` first.

Centre of the code range off the gain-correct ratio
   Sized to Cc/Cf = 1 + 2/(A0 beta) = 1.00076 on the extracted array, the code range put gain 2
   at code 15.9 in the production trim at tt (-0.045 % at code 15, +0.004 % at code 16), so the
   finite-gain correction needs 0.04 % more ratio than that estimate. FINE is now 3.02 um, the
   centre ratio 1.00121, and the trim gives -0.022 % at code 15 and +0.027 % at code 16, which
   puts the centre within 0.005 % of the gain-correct ratio. The typical code is now 15.

Cf read in quadrature with Cs
   Driving the outputs 90 degrees from the references, to read Cs and Cf in one AC run, let the
   RC phase of the trim switches leak into the real part. Cf then grew by 0.08 fF over the code
   range and the steps fell from 0.0978 to 0.0966 % of Cf at tt. Cf is now read once from the
   outputs alone, since no trim switch touches its nets.

Settling at 10 MS/s depended on the start
   The stretch figure at 10 MS/s came out between 0.0002 and 0.85 mV in runs that differed only
   in the operating point, because three warm-up cycles left the common-mode loops still
   settling. Four warm-up cycles now bring two starts within 0.013 mV
   (``runs/step_10msps_tt.txt``).

Booster overstress at ff_hot
   The assist NMOS lifted each booster's bottom plate before the lift PMOS joined the gate, so
   the top plate rose above vdd while the charge PMOS gate was still low, and a gate-drain
   voltage reached 1.418 V on a 1.32 V supply. The six assist devices are now 0.3 um, the worst
   is 1.394 V, within 0.1 V of the supply, and the switch resistances at ss_cold fell slightly
   (``runs/switch_corners.txt``).

Sine records started before vcmi had settled
   The sine testbench started its records two cycles after a 0.3 us operating point. vcmi, set
   by an rppd and the decoupling MIM in the bias block, was still 65 mV low and recovered over
   about 3 us at ss_cold. It sets the gate-source voltage of the summing switches, which give
   most of the 1.9 ns input delay, so the delay drifted by 0.4 ns through the record and the
   error reached 3.5 mV. The testbench now takes a 4 us operating point and 16 warm-up cycles
   ahead of one transient for both sines, and gives 0.72 mV at ss_cold (``runs/sine.txt``).

Drawn array
-----------

Fringe from the summing-node strips onto the trim block
   With one row of dummies between the blocks, extraction put 4.4 aF from the lowest
   summing-node strip onto each unit of the top trim row and 5.7 aF onto the centring unit, which
   bypasses the bridge. Two dummy rows now separate the blocks, and two dummy columns separate
   Cb from the trim units, so the coupling extracts as 0 aF.

Cs/Cf asymmetry from a joined TopMetal1 plate
   A TopMetal1 plate joining the Cs and Cf units gave 159 aF of asymmetry, because the smaller
   fine unit leaves wider gaps. Each unit now keeps its own TopMetal1 plate, the plates are
   joined on TopMetal2 strips, and the asymmetry is 6.3 aF.

Centring unit too small for its plate rules
   At 2.35 um the centring unit got a single TopVia1 and a TopMetal1 plate that failed TM1.a and
   TV2.c. Every trim top plate now has a 1.9 um TopMetal1 landing pad.

Open bottom plate of Cb
   The TopMetal2 of the via site that lifts Cb's bottom plate stopped short of its TopVia2, and
   LVS found Cb open. The strip now covers the via.

Model and logic
---------------

Model residue 0.37 mV off at the reference step
   The first fit of the model on the 32-sample ramp at tt left 0.37 mV between model and
   transistors, positive over the D = -1 region and negative over D = +1. The model took the
   corner's Vref of 0.5 V, while the ladder's 34 uA through the testbench's 5 ohm per side holds
   the reference pins 0.34 mV lower, and Cs takes its reference from those pins in the hold
   phase. The model now takes the reference at the pins, as the comparator testbench prints it
   (``vref_pins``), and the difference is 0.043 mV (``runs/model_tt.txt``).

Model testbench at the end of CI
   signoff starts the testbenches in the order of the rows, so the model testbench, whose stage
   ramp alone took about 600 s as one transient, started last and would have taken CI past 30
   minutes. The ramp now runs as four transients of eight samples, side by side with the other
   block runs, and each part warms up for two cycles at the level before its first sample. At
   tt the transistor residues of ``make model`` (``runs/model_tt.txt``) agree with the single
   transient of ``make curves`` (``runs/curves_tt/residue.txt``) within 0.002 mV on every
   sample, and the testbench took 257 s in the clean-clone CI run of 7fe8b27 and 215 s in that
   of ced1a6e.

Trim search measured a code twice
   When the search kept bit 0, the controller measured the code above the one found once more,
   although that code is always the last trial that was not kept. The logic testbench counts the
   measured codes against the reference search and failed four checks. The controller now holds
   the gain error of every trial that is not kept, so each code is measured at most once.

Open points
-----------

These were seen in scratch runs and are not fixed yet.

Comparator threshold against input common mode
   At ss_cold the threshold moves by about 0.8 mV for each mV between the input common mode and
   the ladder common mode (-12.6 mV at an input common mode of vcm + 20 mV and +18.5 mV at
   vcm - 20 mV, high threshold), against 5 mV in
   the threshold budget. Larger tap capacitors did not help, because tap kickback adds a part
   that depends on the input common mode. In the stage both common modes are vcm.

   A separate tail switch for each pair halves the shift, and narrow tails with 8u/1u pairs bring
   it to -3.3 and +4.5 mV from the nominal threshold. That variant still misses 5 mV at
   vcm + 20 mV (-6.3 mV), because the larger pairs kick the taps harder, and its mismatch sigma at
   ss_cold nearly doubles, so the cell is unchanged. You can repeat every attempt with
   ``--at common_mode_shift=0.02,0,-0.02`` on the comparator testbench
   (``runs/comparator_common_mode_ss_cold.txt``).

Low threshold at ff, 1.08 V and 85 C
   ``make crossings`` gives threshold_low 80.6 mV at 3 sigma of its two samples there, which
   misses 60 mV. On 20 samples the same corner gives -48.6 to +44.7 mV for the low threshold
   and -27.0 to +17.2 mV for the high one (``runs/comparator_crossing_ff_hot_low.txt``), both
   inside 60 mV, against about +-30 mV at tt and ss_cold. The low comparator spreads about twice
   as wide as the high one at that corner; why was not found. The specification judges the
   thresholds at tt and ss_cold only.

Operating point and time step with the extracted ladder
   With Magic's extraction of the ladder in the stage, the noise testbench at ff_hot and 85 C
   found no operating point in the sample phase: gmin stepping, source stepping and the
   transient fallback failed, with the rppd models of the ladder and of the OTA's Rz reporting
   voltages beyond their vmax. Pinning t0 and t8 of the load stage's ladder as well as its
   taps let ff_hot run through, but then tt failed the same way. Magic writes the body of each
   rppd segment as a net of its own, which only wiring capacitors reach (net_0_7 to net_27_7,
   3.3 fF to vss and 0.1 to 0.2 fF to the neighbours each), and signoff extract ties each to
   ground through 1e15 ohm. A node that only capacitors reach carries no current, so
   ``layout/reduce.py`` removes the ten exactly by the star-mesh transform and writes
   ``build/extracted/ladder_stage.spice``, 75.6 of the 111.3 fF of Magic's wiring; the kit's
   rppd model already loads both ends of each segment with its own area and perimeter
   capacitance. With that netlist the noise testbench gives the same 215.6, 211.7, 211.7 and
   225.2 uV as with the schematic ladder, at all four corners and with no pins added (``signoff
   sim signoff/auris.toml noise --corner tt,ss_cold,ss_hot,ff_hot``, and the CI run named in the
   README).

   It did not cure the stage at ff, 1.32 V and -40 C: with a 2 ns TMAX it stops with
   "timestep too small" at the ph2 rise at 4.5 us (trouble at refp) with Magic's netlist, with
   the reduced one and with the two shorted dummies deleted, and runs through with the body nets
   deleted, with rshunt=1e10 or with a 1 ns TMAX (ngspice on copies of the crossing run's
   stage deck, not kept, with the reduced netlist then holding only the star-mesh step). The
   1 ns run, which ``runs/crossings.txt`` repeats, and the one without body nets
   agree within 0.002 mV on the residue (0.224 and 0.225 mV) and within 0.3 mV on the booster
   stress (60.9 and 60.7 mV), while rshunt=1e10 moved the residue by 0.016 mV. So the crossing
   run takes a TMAX of 1 ns at that corner, as the sine testbench does at every corner. The
   failure follows small changes of the matrix rather than one element, and its deeper cause
   was not found.

Time step at a ph1e fall with a 2 ns TMAX
   The 7-period sine at tt stopped with "timestep too small" at the start of the ph1e fall of
   cycle 10, with trouble at refn while that reference switch was off. A TMAX of 1 ns, trtol=1,
   a 10 ps print step or rshunt=1e10 each ran through it. The sine testbench takes a TMAX of
   1 ns. The deeper cause was not found.

Trim switches at ss_cold
   The static trim TGs are 181 kohm at ss_cold (``runs/switch_corners.txt``), which puts a lag of
   about 3.6 ns on each 20 fF trim unit against 1.9 ns on Cs. Their share of the tracking error
   is small at the sine figures above, and no budget is set for them.

Comparator latch pairs in one row
   The latch pairs are common-centroid in one row each (E F F E and G H H G), and such a row is
   not its own image with left and right exchanged. The extracted branches differ by 0.14 fF and
   the outputs by 0.12 fF, and the cell alone trips at -1.4 mV at tt against +2.2 mV for the
   schematic. A cross-quad of each pair over two rows would remove the difference.

A0 margin at tt
   The OTA's DC gain is 75.9 dB against the 75 dB of its budget, limited by the sink's output
   conductance at its low Vds. The second-stage NMOS runs dense, with a Vdsat of 0.24 to 0.27 V,
   so the gain falls at a 0.35 V output.


Modes
-----

Every bias line doubled for fast mode
   Halving the bias mirror's input diode doubles every leg, the output stage's too. At ss_hot
   the first-stage PMOS cascode loads then sat in triode (0.12 V across the cascode against a
   saturation voltage of 0.24 V), A0 fell to 59 dB, and the top output of 0.87 V left only
   0.21 V across the output PMOS. The 10 MS/s step still missed with 1.05 mV at ss_hot, after
   an overshoot of about 50 mV that followed the slewing. Raising every line by 1.5 instead gave
   1.66 mV at ss_hot and 2.42 mV at ss_cold. The output stage now takes its own reference
   vbref2, a copy of the vbref leg whose diode gains a switched finger in fast mode, so the
   first stage doubles while the output stage runs at 1.75 times its current.

Extra bias leg drawn in normal mode
   The first copy of the vbref leg ran in both modes and added 5 uA, which raised the stage's
   power at tt and 5 MS/s from 0.5258 to 0.5296 mW. Its cascodes are now switched off with fast
   low, and vbref2 is switched onto vbref.

Phase margin lost to the power-down pull-ups
   Short pull-ups on v1p, v1n and both control nodes cost 0.4 deg of differential margin at
   ff_hot (69.17 deg without them, 68.77 deg with 0.15u by 0.13u devices), through their leakage
   rather than their capacitance, since 0.5u by 0.5u devices lost less. The v1 pull-ups are now
   0.15u by 1u and the control pull-ups 0.5u by 0.5u, which leaves 69.03 deg against 69.21 deg
   before the modes. With the extracted comparator and ladder the margin was 69.16 deg before
   the modes and 68.98 deg after them, and every pull-up removed gave 69.20 deg. Stacking the
   v1 pull-ups gained nothing, so their cost is not leakage. These figures come from scratch
   runs of the loop, standby and wake-up testbenches on 27fa131, 7e8be2c and copies of 7e8be2c,
   which are not kept under ``runs/``.

Stacked control pull-ups broke the noise testbench
   A second 0.5u by 0.5u PMOS in series with each CMFB control pull-up gave 69.09 deg at ff_hot,
   with the standby current at ff_hot and ss_hot and the wake-up count at ss_cold unchanged.
   In the clean-clone CI run of 123cda8 the noise testbench then found no sample-phase
   operating point at tt. Gmin and source stepping failed and the transient fallback left a
   negative summing-node capacitance, and with a nodeset of the node between the two devices at
   the supply the fallback stopped with "timestep too small". That node sits between two
   devices that are off with pd low. The control pull-ups are single 0.5u by 0.5u devices
   again, and the margin is 68.98 deg.

Lone pass devices on bias lines at ss_cold
   With the gate of the output-stage copy's cascode taken from vbcp through one PMOS, the fast
   step at ss_cold rose from 0.085 to 1.40 mV, because vbcp sits near 0.5 V there and the PMOS
   passed it too slowly for the operating point and warm-up. Every pass of a bias line is now a
   TG, and the step reads 0.077 mV.

Output-loop reference behind a small switch
   In normal mode vbref2 reaches vbref through a TG, and with 0.5u devices the 5 MS/s step at
   ss_cold read 0.149 mV against 0.018 mV before the modes. Each refresh of the output loop's
   600 fF capacitors pulled vbref2 through the switch's resistance and settled late in the hold
   phase. A 1 ohm resistor in its place gave 0.018 mV and 4u devices 0.023 mV, so the TG is now
   16u on each side.

Standby current still falling at the read
   With 0.15u by 1u pull-ups on both CMFB control nodes, cm2 rose so slowly at ss_hot that the
   output PMOS still conducted. The supply current fell from 4.4 uA to 0.3 uA over three cycles
   and the reading was 0.80 uA. The control pull-ups are now 0.5u by 0.5u, and the standby
   testbench reads the third and fourth cycles, which gives 0.27 uA at ss_hot.

Output stage left at its normal current in fast mode
   With the first stage doubled and the output stage unchanged, the output stage slewed 100 uA
   into about 2.8 pF, the step missed with 4.0 mV at ss_hot, and the differential margin fell to
   62 deg at ff_hot. 1.5 times gave 0.99 mV at ss_hot and 1.75 times 0.22 mV, with the smallest
   ringing after the slew. The first stage at 2.4 times with the output stage at 1.5 times gave
   0.41 mV and needs a finger width that the sinks do not use.

Standby testbench read an unsaved node
   The fixture saves only the vectors of the pins, so the check of pd inside the stage found no
   vector and voided the run. The standby testbench saves the top-level pd itself.

Sine testbench drove the fast pin
   The sine testbench named the angular frequency of its 15-period sine ``fast``, the name the
   fixture gives the fast mode's level, so once the fixture held the fast pin at vdd times that
   parameter, the pin stood at 17.7 MV and the 4 us transient operating point failed with NaN
   at tt and ss_cold. The testbench makes a record outside CI and had not run since the modes.
   The two rates are now ``omega7`` and ``omega15``, and a test holds every mode parameter
   that a stage testbench sets to 0 or 1.

Wake-up operating point at ss_cold
   After the bias passes became TGs, the wake-up testbench's plain operating point with pd high
   failed at ss_cold for the positive input with "timestep too small". An optran line was added
   before the runs, but the shared cycle include resets the circuit before each run, which drops
   it. With the default solver the first run then found the standby state by gmin stepping, and
   the second fell back to ngspice's own transient after gmin and source stepping failed. That
   left the output CMFB's capacitor nodes at 0.67 V instead of 0.18 V, and the positive input
   counted 3 cycles where the mirrored negative input counted 6. With KLU, gmin stepping finds
   the standby state in both runs, both count 6 cycles (scratch run of the wake-up testbench at
   ss_cold on 7e8be2c with KLU in the fixture), and the optran line is gone.
