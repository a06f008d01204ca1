Design review
=============

The plan of AURIS was reviewed before any design work by reviewers who had no part in it. They
worked concrete cases through the plan by hand and reported only faults that they could show.
Every fault below was fixed in the plan, and no requirement was eased. Findings 13 to 25 come
from the same kind of review of the first working circuit and the revised plan, and findings 26
to 28 from a review of the signed-off stage, fixed in the circuit and its benches. The last column
names the bench, row or recorded run of this project that covers the fix, or says that none does
yet.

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
       ``runs/switch_corners.txt``, and ``make sine`` at tt and ss_cold (``runs/sine.txt``).
   * - 3
     - With nominal at code 15.5, 0.1 fF of unmatched coupling between the summing-node route and
       one bottom-plate route pushes trim_up or trim_down below 1.5 %.
     - serious
     - Mean step 0.0984 %, a centring unit behind the bridge, nominal taken as Cf of the same
       run, mirrored Cs and Cf routes.
     - ``array`` bench and ``capacitance`` row on the extracted array at every corner in CI.
       The production trim at tt on the nominal circuit checks the centre
       (``runs/trim_tt_nominal.log``).
   * - 4
     - A binary trim bank exchanges 31 units for one at its middle code, so MIM mismatch spreads
       that step by several percent.
     - serious
     - Equal units of about 20 fF. The segments of two units first chosen were replaced by a
       plain thermometer of 31 single units (finding 20).
     - ``array`` bench at every corner in CI, and ``make mc`` on eight draws at ss_cold and
       ff_hot (``runs/mc_array.txt``), where the largest step is 0.0995 %.
   * - 5
     - The capacitor corners scale MIM area but not wiring on the bridge node, and direct
       coupling from a trim net to a summing node bypasses the bridge.
     - serious
     - Large units, identical cells ringed by dummies, shielded trim nets, and a layout report of
       coupling, asymmetry and bridge wiring.
     - ``capacitance`` row on the extracted array at every corner and ``layout/report.py``.
       The bridge wiring of 12.7 fF misses its 3 fF and is listed in ``signoff/pending``.
   * - 6
     - In ph1 the first stage runs open loop, so its offset rails the first-stage outputs and the
       hold phase starts far off.
     - serious
     - Reset TGs short the OTA outputs and the first-stage outputs while ph2 is low.
     - The reset TGs are in ``switches``. The ``trim`` bench runs the stage on eight mismatch
       seeds in CI, one ``stage`` run on a mismatch draw is recorded in
       ``runs/stage_seed_1_tt.txt``, and the step bench on eight draws at tt and ss_hot in
       ``runs/mc_step.txt``.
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
       recorded in ``runs/comparator_common_mode_ss_cold.txt`` and miss the 5 mV budget, which
       is listed in ``signoff/pending``.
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
     - Model residue with finite-gain term and a fitted odd-order term, the reference taken
       at the pins.
     - model row at tt, 0.043 mV (``runs/model_tt.txt``).
   * - 12
     - Halving the 5 MS/s phases while keeping the gaps gives a 104 ns period.
     - minor
     - Phases are T/2 - 4 ns with the early phases 1.5 ns before, at both rates.
     - ``benches/clocks.spice`` derives every edge from fclk; the ``settling_10msps`` row runs
       the ``step`` bench at 10 MS/s.
   * - 13
     - The loop bench measured the phase margin on MIM stand-ins, without the flip-switch
       resistance, the real switches or the next stage's input, and with the CMFB cells in their
       sample-phase state.
     - serious
     - The loop and noise benches are built from the stage's own array, switches, logic and
       decoder held in the hold phase, with ``load_stage`` as the load. Both CMFB phase states
       are measured and the worse is printed.
     - ``loop`` and ``noise`` rows at every corner in CI, on ``benches/hold_network.spice`` with
       the extracted array. The planted fault ``tests/faults/miller_to_wrong_output.patch``
       fails ``pm_diff``.
   * - 14
     - CI took 1708 s with none of the drawn array, model, logic, flow or faults.
     - serious
     - Benches simulate less time without judging less, and the trim search runs in one
       simulation a sample.
     - CI wall time and its largest runs, recorded in the README. The clean-clone run of
       ced1a6e, with the drawn array, model, logic, flow and all four planted faults, took
       1334 s, within the 30 minutes aimed at.
   * - 15
     - Start-up at ss_cold took 9 of 10 cycles from a zero-supply operating point, 12 with other
       charge on the CMFB nodes, and the clocks ran at full amplitude into an unpowered chip.
     - serious
     - The clocks follow the supply ramp, and the bench starts from both extreme charges of the
       CMFB control nodes and prints the worse.
     - ``startup`` row at every corner in CI.
   * - 16
     - The 10 MS/s figure moved from 0.0002 to 0.85 mV with the operating point alone.
     - minor
     - A warm-up long enough that two initial states agree within 0.05 mV.
     - ``settling_10msps`` row, both runs recorded in ``runs/step_10msps_tt.txt``.
   * - 17
     - The trimmed gain error is a two-point difference, not the slope over a ramp.
     - minor
     - No change, since both points lie in the D = 0 region and the static row bounds the
       curvature there.
     - ``gain_trimmed`` row on eight seeds and the ``static`` row.
   * - 18
     - The boosted gates reached 1.40 V on a 1.32 V supply at ff_hot.
     - minor
     - The switch bench prints the largest gate-source and gate-drain voltage of every boosted
       device, kept within 0.1 V of the supply.
     - ``switch`` bench at ff_hot, recorded in ``runs/switch_corners.txt``.
   * - 19
     - All four array samples at tt missed 1.5 % of reach about Cs = Cf.
     - minor
     - The reach is taken about the part's own centre, and the correctable window of gain error
       about gain 2 is reported.
     - ``make mc`` array runs at ss_cold and ff_hot, recorded in ``runs/mc_array.txt``.
   * - 20
     - Segments of two units exchange three units at each carry, so about 3 % of array sides
       have a step above 0.1 %.
     - serious
     - A plain thermometer of 31 single units, decoded by the ``thermometer`` cell.
     - ``array`` and ``capacitance`` rows at every corner, and the largest step of every seed in
       ``runs/mc_array.txt``.
   * - 21
     - No shield fits between a summing-node route and a trim unit's plate, and 53 aF over one
       plate lifts that step to 0.112 %.
     - serious
     - The trim units, centring unit and Cb form their own block behind two rows of grounded
       dummies, with no summing-node metal over a trim plate.
     - ``trim_step_array`` row on the extracted array, the layout report, and the planted fault
       ``tests/faults/summing_over_trim.patch``.
   * - 22
     - A capacitance bench with the bridge nodes at AC ground reads every trim step near zero.
     - serious
     - Bottom plates are driven one at a time with the bridge nodes floating on a high-value DC
       path.
     - ``capacitance`` bench, and the planted fault that it catches.
   * - 23
     - The drawn array put extraction ahead of every stage bench, and a layout fault repeated
       DRC, LVS and extraction.
     - serious
     - The array is extracted once in the build, and the models configuration takes that
       netlist through its ``extracted`` key.
     - ``make lvs`` in ``.ci/run`` and the CI wall time.
   * - 24
     - Centring Cs = Cf at code 15.5 leaves the finite-gain correction on one side.
     - minor
     - The centre of the code range is placed at the gain-correct ratio at tt.
     - ``capacitance`` bench (centre ratio at tt) and the production trim at tt.
   * - 25
     - The GBW target assumed 1.3 pF of load, without the next stage's switched-on trim units.
     - minor
     - Load budget of 1.6 pF, GBW target recomputed for both rates.
     - ``step`` rows at 5 and 10 MS/s with ``load_stage``, which holds the trim units.
   * - 26
     - The start-up bench called a cycle right when its residue agreed with the last cycle, so a
       stage that powers up into a steady wrong state (starved bias, a control node near a rail)
       repeated its wrong residue and passed.
     - serious
     - A cycle is right only when the residue lies within 1.95 mV of 2 Vin - D Vref, with Vin
       and Vref read at the pins, besides the output common mode and a defined D.
     - ``startup`` row at every corner, and ``tests/test_post.py``, whose steady but wrong record
       counts as not started.
   * - 27
     - The comparator clock was one inverter from ph1e and s1e a two-stage buffer from it, so
       nothing made the summing-node switches open before the comparators fired, and their
       kickback could be sampled onto Cs.
     - minor
     - The comparator clock is taken from s1e.
     - ``comparator_clock_order`` row at every corner (clkc rises after s1e falls), and
       ``runs/source_200_ohm_tt.txt``, the stage with 200 ohm per side at the input before and
       after.
   * - 28
     - The booster stress was measured only outside CI, on a switch bench with ideal terminals,
       10 mV inside its allowance at ff and -40 C.
     - minor
     - The stage bench prints the largest gate-source and gate-drain voltage of every boosted
       device over its run, less the supply.
     - ``boost_overstress`` row (at most 100 mV) at every corner, and the stage at ff, 1.32 V and
       -40 C in ``runs/crossings.txt``.
