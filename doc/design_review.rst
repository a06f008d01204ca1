Design review
=============

The plan of AURIS was reviewed before any design work by reviewers who had no part in it. They
worked concrete cases through the plan by hand and reported only faults that they could show.
Every fault below was fixed in the plan, and no requirement was eased. The last column names the
bench, row or recorded run of this project that covers the fix, or says that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One switched-capacitor CMFB cannot set both common-mode nodes of a two-stage OTA. Driving
       the first stage closes a positive loop through the inverting second stage, and driving
       only the second-stage loads leaves the first-stage outputs undefined.
     - serious
     - Two ``cmfb`` instances: the outputs against vcm drive cm2, the first-stage outputs against
       v1ref drive cm1.
     - ``loop`` bench (pm_cmfb_deg is the worse loop) and ``startup`` bench, at every corner in CI.
   * - 2
     - A plain input TG at 1.08 V and -40 C is weakly on at mid-rail, so its delay varies from
       0.4 to 3.6 ns over the input range and a 1 MHz full-scale sine loses 6 to 10 mV.
     - serious
     - Bootstrapped NMOS gate in the input TG, at most 500 ohm and at most 100 ohm of variation.
     - ``switch`` bench at every corner, run outside CI and recorded in
       ``runs/switch_corners.txt``. ``make sine`` is not built yet.
   * - 3
     - With nominal at code 15.5, 0.1 fF of unmatched coupling between the summing-node route and
       one bottom-plate route pushes trim_up or trim_down below 1.5 %.
     - serious
     - Mean step 0.0984 %, a centring unit behind the bridge, nominal taken as Cf of the same
       run, mirrored Cs and Cf routes.
     - ``array`` bench on the schematic at every corner in CI. The extracted array is not drawn
       yet.
   * - 4
     - A binary trim bank exchanges 31 units for one at its middle code, so MIM mismatch spreads
       that step by several percent.
     - serious
     - Equal units of about 20 fF, 15 thermometer segments of two units and one LSB unit.
     - ``array`` bench at every corner in CI. Four mismatch samples at tt are recorded in
       ``runs/array_mismatch_tt.txt``, and all four miss the trim reach (a listed miss).
       The runs at ss_cold and ff_hot on eight seeds are not built yet.
   * - 5
     - The capacitor corners scale MIM area but not wiring on the bridge node, and direct
       coupling from a trim net to a summing node bypasses the bridge.
     - serious
     - Large units, identical cells ringed by dummies, shielded trim nets, and a layout report of
       coupling, asymmetry and bridge wiring.
     - Not covered yet: the array is not drawn.
   * - 6
     - In ph1 the first stage runs open loop, so its offset rails the first-stage outputs and the
       hold phase starts far off.
     - serious
     - Reset TGs short the OTA outputs and the first-stage outputs while ph2 is low.
     - The reset TGs are in ``switches``. The ``trim`` bench runs the stage on eight mismatch
       seeds in CI, and one ``stage`` run with a mismatch seed is recorded under ``runs/``.
   * - 7
     - The load stage had no early phase and no comparators, which flattered the settling error.
     - minor
     - ``load_stage`` holds switches, array, both comparators and a ladder, clocked by ph2 and
       ph2e, and the residue is read at the fall of ph2e.
     - ``stage``, ``step``, ``ramp``, ``trim`` and ``startup`` benches.
   * - 8
     - A dual-pair StrongARM with short input devices moves its threshold by about 20 mV for a
       10 mV common-mode difference at ss_cold.
     - minor
     - Input pairs of about 0.5 um length and 0.2 V of overdrive.
     - ``comparator`` bench at tt and ss_cold in CI. The runs at vcm +-20 mV at ss_cold are
       recorded in ``runs/comparator_common_mode_ss_cold.txt`` and miss the 5 mV budget (a
       listed miss in the design notes).
   * - 9
     - code_errors compared the raw residue with the range, so a stage with offset counted errors
       at full scale.
     - minor
     - The offset is removed before the range is applied.
     - ``tests/test_measure.py`` (residue out of range with a known offset).
   * - 10
     - CI time was about twice the claim.
     - minor
     - Only the measured cycle is stretched, transients give TMAX, and the budget is 120
       CPU-minutes.
     - CI wall time, recorded in the README.
   * - 11
     - A linear model with one closed-loop gain sits up to 0.51 mV from the transistors.
     - minor
     - Model residue with finite-gain term and a fitted odd-order term.
     - Not covered yet: the model is not built.
   * - 12
     - Halving the 5 MS/s phases while keeping the gaps gives a 104 ns period.
     - minor
     - Phases are T/2 - 4 ns with the early phases 1.5 ns before, at both rates.
     - ``benches/clocks.spice`` derives every edge from fclk; the ``settling_10msps`` row runs
       the ``step`` bench at 10 MS/s.
