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
