# AURIS

AURIS is the front residue stage of a 9-bit pipelined ADC on IHP SG13G2 (sg13_lv devices, 1.2 V,
1.08 to 1.32 V, -40 to 85 C). It is a fully differential 1.5-bit flip-around MDAC that samples a
+-0.5 V differential input at 5 MS/s, decides D in {-1, 0, +1} with two StrongARM comparators at
+-Vref/4, and holds 2 Vin - D Vref on its outputs, with Vref = 0.5 V differential.

Three choices set it apart. The summing nodes sit at their own common mode vcmi of about 0.3 V,
below the 0.6 V signal common mode, so the cascoded PMOS-input first stage keeps its tail
saturated at 1.08 V and -40 C. The input transmission gates have a bootstrapped NMOS gate, so
their resistance stays low and nearly flat over the input range. The gain trim is closed-loop:
a 5-bit code adds equal MIM units behind a bridge capacitor in steps of about 0.1 %, and the
production search sets it on the measured residue, so capacitor ratio and finite OTA gain are
corrected together.

## Block diagram

```
            ph1 ph1e ph2 force_d0        trim4..0
                      |                      |
                 +---------+          +-------------+  k0..k30, k0b..k30b
                 |  logic  |          | thermometer |---------------------+
                 +---------+          +-------------+                     |
   s1 s1e s2, rp rm rz |  ^ qh ql  |dp dm                                 |
                       |  |                                               v
 vinp,vinn --+-> comparator x2 <- t3,t5 <- ladder   +-----------+   +-------------+
             |                                      | switches  |<->|  cap_array  |
             +------------------------------------->| (boot TG) |   | Cs Cf trim  |
 refp refn vcm ---------------------------------->  +-----------+   +-------------+
                                                        xp,xn | ^ voutp,voutn
                                       +------+       +-------v-+--+
 ibias --> bias --vcmi, vbn.., vbref-->| cmfb |x2 --->|    ota     |--> voutp, voutn
                                       +------+  cm1,cm2 +--------+
```

The trim decoder is a leaf cell of its own, `thermometer`, beside `logic`. The next stage's
input network in the testbenches (`load_stage`) holds its trim lines at code 16 with no decoder,
because a static decoder would only add devices to every time step.

| port | direction | function |
|---|---|---|
| vinp, vinn | in | analog input, 0.35 to 0.85 V per side |
| voutp, voutn | out | residue, valid at the end of ph2 |
| refp, refn, vcm | in | references 0.85 V, 0.35 V and 0.6 V |
| ibias | in | 10 uA into the bias mirror |
| ph1, ph1e, ph2 | in | clock phases (sample, early sample, hold) |
| force_d0 | in | forces D = 0 for the trim |
| fast | in | high for fast mode, the OTA bias raised for 10 MS/s |
| pd | in | high for power-down |
| trim4 ... trim0 | in | trim code, a higher code gives a larger Cs |
| dp, dm | out | D = +1 raises dp, D = -1 raises dm |
| vdd, vss | supply | |

## Results

Every figure in the first four tables comes from one run of `.ci/run` on a clean clone, with an
empty HOME, on 8 cores, of revision b093002, whose tables are kept in `runs/ci/` (`make
ci-tables`). The commits after it change only the documents and those tables. ngspice
simulated the schematic netlists of every cell except `cap_array`, `comparator` and `ladder`,
which are the drawn blocks extracted by Magic (`make lvs`) and taken into the stage through the
`extracted` keys of `signoff/auris.toml`, the array and the ladder reduced by `layout/reduce.py`
(Drawn sub-ADC, below). signoff labels these rows "schematic", because the other cells have no
layout, and the tables say "schematic, extracted array, comparator and ladder". The
limits are the specification's, except in the table of project rows. The datasheet,
`doc/datasheet.md`, gives every row at every corner with its margin, built by `make datasheet`
from those tables and the records under `runs/`.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| residue error, steps and 32-sample ramp (mV) | 1.95 at tt | 0.29 | 0.23 | 0.37 | 0.35 | schematic, extracted array, comparator and ladder |
| code errors (samples) | 0 | 0 | 0 | 0 | 0 | schematic, extracted array, comparator and ladder |
| settling error, full-scale step (mV) | 0.9 | 0.005 | 0.020 | 0.024 | 0.003 | schematic, extracted array, comparator and ladder |
| static error, eight ramp samples at fclk, trim code 15 (mV) | 1.0 | 0.29 | 0.24 | 0.39 | 0.36 | schematic, extracted array, comparator and ladder |
| phase margin, differential loop (deg) | 60 | 75.2 | 85.0 | 74.5 | 69.0 | schematic, extracted array, comparator and ladder |
| phase margin, worse CMFB loop (deg) | 50 | 105.2 | 87.4 | 102.2 | 104.6 | schematic, extracted array, comparator and ladder |
| start-up, worse of both CMFB starts (cycles) | 10 | 6 | 5 | 4 | 7 | schematic, extracted array, comparator and ladder |
| noise at 85 C, estimate from .noise plus kT/C (uV rms) | 250 | 216 | 212 | 212 | 225 | schematic, extracted array, comparator and ladder |
| trim step (%) | 0.1 | 0.0981 | 0.0981 | 0.0981 | 0.0982 | schematic, extracted array, comparator and ladder |
| trim reach down / up about the part's centre (%) | 1.5 | 1.518 / 1.518 | 1.517 / 1.517 | 1.518 / 1.517 | 1.518 / 1.518 | schematic, extracted array, comparator and ladder |
| power at 5 MS/s (mW) | 1.0 at tt | 0.53 | 0.45 | 0.44 | 0.59 | schematic, extracted array, comparator and ladder |

The project's own rows, judged in the same run at every corner:

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| settling error at 10 MS/s, fast high (mV) | 0.9 | 0.009 | 0.078 | 0.32 | 0.064 |
| phase margin, differential loop, fast high (deg) | 60 | 80.0 | 92.9 | 78.9 | 71.6 |
| phase margin, worse CMFB loop, fast high (deg) | 50 | 108.6 | 96.5 | 100.8 | 110.6 |
| standby current from vdd, refp, refn and vcm, pd high (uA) | 5 | 0.044 | 0.029 | 0.27 | 1.15 |
| wake-up from the fall of pd (cycles) | 10 | 3 | 6 | 5 | 3 |
| booster gate-source or gate-drain voltage above the supply (mV) | 100 | 62.6 | 76.6 | 63.8 | 55.9 |
| comparator clock after the fall of s1e (ns) | 0 | 0.058 | 0.094 | 0.094 | 0.041 |

The stage testbench holds -Vref for two warm-up cycles, steps to +Vref and back to -Vref, and
then runs up the rest of the 32-sample ramp, so the two ends of the ramp are its full-scale
steps. The ramp testbench keeps eight of those samples (0, 5, 11, 12, 19, 20, 26 and 31 of the
ramp from -Vref). They hold both ends of the range and both sides of each threshold at
+-Vref/4, where the static error peaks, and one sample inside each outer D region. The
start-up testbench stops each of its two runs once three cycles in a row are right, and a
stage that is still wrong after 12 cycles counts 13.

The loop and noise testbenches hold the stage's own array, switches, logic and decoder in the
hold phase, with the OTA, both CMFB cells, the bias and `load_stage` as the load
(`benches/hold_network.spice`). The loop testbench measures each CMFB loop with the cells in
both phase states and prints the worse, and the differential loop's feedback factor is 0.365
to 0.389. The stretch row, settling at 10 MS/s at tt with fast low, is 0.039 mV.

| figure | limit | result | source |
|---|---|---|---|
| threshold error at 3 sigma, 20 samples (mV) | +-60 at tt and ss_cold | high -29.2 to +22.5, low -29.8 to +21.8 | schematic, extracted comparator and ladder |
| gain error after trim, eight mismatch seeds at tt (%) | +-0.1 | -0.024 to +0.018 | schematic, extracted array, comparator and ladder |
| gain error at code 16 before trim, same seeds (%) | reported | +0.008 to +0.073 | schematic, extracted array, comparator and ladder |
| output offset at tt, nominal (mV) | reported | -0.0002 | schematic, extracted array, comparator and ladder |
| model against transistors, 32-sample ramp at tt (mV) | 0.5 | 0.019 | model, schematic, extracted array, comparator and ladder |
| failed checks of the logic testbench | 0 | 0 | Icarus |
| outputs unknown after reset | 0 | 0 | Icarus |
| violations after detailed routing | 0 | 0 | OpenROAD |
| setup / hold slack at the slow corner, 5 % derate (ns) | 0 | 44.97 / 0.371 | OpenROAD, routed block |
| setup / hold slack at the fast corner, 5 % derate (ns) | 0 | 44.94 / 0.095 | OpenROAD, routed block |

The eight mismatch draws are not those of the earlier runs: in the CI run of d4d3fb7, whose
netlists still held the array's dummy units and the ladder's single fingers, the same seeds gave
-0.021 to +0.023 % after trim and -0.045 to +0.108 % at code 16. The two runs differ only by
that reduction, which changes the set of devices that take the seeded draws, and by the solver.

Every planted fault is caught in that run. A Miller capacitor taken to the wrong output gives a
differential phase margin of -27.2 deg at ff_hot. Trim unit 19 of side p on the decoder lines of
unit 20 gives a trim step of 0.196 % at every corner, and `runs/fault_trim_unit_tt.txt` shows the
r(code) that the model takes from that array run. A search that keeps a bit on the wrong sign
fails 18 checks of the logic testbench. The fast leg's switch tied off leaves 4.09 mV on the
settling_fast row at ss_hot. A summing-node route over a trim unit gives 0.132 % on the array's
own trim-step row.

The drawn array (`signoff/cap_array.toml`) has no DRC error, matches its schematic in LVS, and
meets its trim-step row at every corner (0.0981 to 0.0983 % on the array alone), and its planted
fault is caught. `layout/report.py`
gives 0 aF from any trim net to a summing node (at most 2 aF) and 5.9 aF of Cs/Cf route
asymmetry (at most 20 aF), but 12.7 fF of non-MIM capacitance on a bridge node against 3 fF
(listed in `signoff/pending`). The own checks find no N+ area outside an NWell (LU.b) and a
worst wide-line margin of 0.36 um on Metal5.

![Layout of the capacitor array](doc/cap_array_layout.png)

### Drawn sub-ADC

The comparator and the threshold ladder are drawn too, each by its own KLayout script. The
stage takes both extracted blocks through the `extracted` keys of `signoff/auris.toml`, so
every stage row above holds with them. The array and the ladder enter the
stage as `build/extracted/cap_array_stage.spice` and `build/extracted/ladder_stage.spice`, which
`layout/reduce.py` writes from Magic's netlists with three exact reductions: it drops the
shorted dummies (152 MIM units of the array, two rppd segments of the ladder), joins the fingers
of each ladder switch into one device of ng fingers with the summed width, areas and
perimeters, and removes the ten nets of the ladder's resistor bodies, which only capacitors
reach, by the star-mesh transform (75.6 of the 111.3 fF of wiring remain as capacitors between
the other nets; `make lvs` prints these counts). With those ten nets the noise testbench found no operating point in the sample
phase at ff_hot (the design notes, and `ladder_body_nets` in `signoff/pending`). The comparator
keeps Magic's netlist, since its threshold rows draw mismatch for each finger. Their own
configurations, `signoff/cap_array.toml` and `signoff/subadc.toml`, judge DRC, LVS and their
rows on Magic's own netlists, the sub-ADC's on 20 mismatch samples at tt and ss_cold.

| figure | limit | comparator | ladder |
|---|---|---|---|
| DRC errors | 0 | 0 | 0 |
| LVS | match | 25 devices, 9 ports | 12 devices, 7 ports |
| area (um2) | | 280 | 5865 |
| extracted wiring (fF) | | 42.6 | 111.3 |
| row, mean +-3 sigma at tt (mV) | +-60 | -19.9 to +17.5 | -1.0 to +0.4 |
| row, mean +-3 sigma at ss_cold (mV) | +-60 | -18.3 to +16.2 | -1.2 to +0.3 |
| LU.b, worst distance to a substrate tie (um) | 20 | 8.7 | 7.5 |
| wide-line spacing, worst margin (um) | 0 | 0.46 | 0.58 |

`comparator_alone` feeds the extracted comparator ideal thresholds at vcm +- Vref/8 and finds
its trip point by bisection, so its row is the comparator's own offset against +Vref/4.
`ladder_taps` holds the extracted ladder between ideal references and reads the error of the
tap pair t5 - t3 against Vref/4. Both input pairs of the comparator are common-centroid rows
(ABBA), the threshold row is the signal row turned by 180 degrees with left and right
exchanged, the latch pairs are common-centroid rows with shared gates, and the paired tracks
change places at the axis. A vss line shields the input tracks from the clock, which runs along
the bottom and up the outer edges. The SR latch is the kit's own `sg13g2_inv_1` and
`sg13g2_nor2_1`, placed from its standard-cell GDS.

The ladder's eight rppd segments (2 um by 14 um) sit in one row between two dummies tied to
vss and are joined as a serpentine, so t3 and t5 mirror each other about the row's centre and a
linear gradient along the row leaves t5 - t3 unchanged. Each tap has a 36 um by 36 um MIM
capacitor of about 2 pF, the two mirrored above the row. A PMOS switch at the refp end (gate
pd, well on refp) and an NMOS switch at the refn end (gate pdb) open the ladder in power-down.

| switch | size | on resistance at ss_cold | reason |
|---|---|---|---|
| PMOS at refp | 160u/0.13u, 32 fingers | 27 ohm | 0.2 mV of tap error |
| NMOS at refn | 120u/0.13u, 24 fingers | 28 ohm | equal to the PMOS, so that the taps stay centred on vcm |

Both switches are off with a negative gate-source voltage, so together they leak 0.4 nA at
ff_hot (`signoff sim signoff/subadc.toml ladder_taps --corner ff_hot`), and after pd falls the
taps are within 0.1 mV of their final values in 78 to 116 ns over the four corners (`signoff
sim signoff/subadc.toml ladder_wake --corner tt,ss_cold,ss_hot,ff_hot`, a testbench with no
row). Both runs were made outside CI.

![Layout of the comparator](doc/comparator_layout.png)

![Layout of the threshold ladder](doc/ladder_layout.png)

### Runs recorded outside CI

Each file under `runs/` names the command that made it on its first lines. The model, trim
and mismatch records were made at 170184e and the 10 MS/s record at 0d20c0d, on this circuit
with the extracted array, comparator and ladder and the stage testbenches on KLU. The crossing,
curve and fast-mode power records and the 20-sample comparator run at ff, 1.08 V and 85 C were
made at d4d3fb7 on the same circuit, before `layout/reduce.py` dropped the array's dummy units
and joined the ladder's switch fingers, and with the default solver. The records of the clock
order and the 200 ohm input were made on the cells of the comparator clock repair, before the
modes and before the stage took the extracted ladder. The sine record was made at f320e86,
after that CI run, on the same circuit.
The model records use the parameters that `make model` took from the block runs at tt.

| run | result | file |
|---|---|---|
| `make model` at tt | 0.019 mV from the transistors on the 32-sample ramp, A0 76.0 dB, beta 0.376, time constant 6.2 ns | `runs/model_tt.txt`, `runs/model_parameters_tt.txt` |
| `make model-trim` | code 15 on the model (-0.008 % after trim, +0.041 % at code 16), code 15 on the transistors | `runs/model_trim_tt.txt` |
| `make linearity`, 65536 samples | DNL -0.003 to +0.028 LSB, INL -0.020 to +0.024 LSB of 9 bits, no missing code | `runs/linearity_tt.txt` |
| `make spectrum`, 4096 samples | SNDR 55.9 dB and SFDR 75.6 dB at 1.00 and 2.40 MHz | `runs/spectrum_tt.txt` |
| array under the trim-wiring fault at tt | steps of 0.049 % at code 20 and 0.147 % at code 21 in the mean r(code) | `runs/fault_trim_unit_tt.txt` |
| `make curves` at tt | the datasheet's curves | `runs/curves_tt/` |
| production trim at tt, nominal | code 15 (-0.018 % at 15, +0.031 % at 16) | `runs/trim_tt_nominal.log` |
| `make mc-trim`, eight draws at tt | trimmed -0.024 to +0.018 %, codes 14 to 16 | `runs/mc_trim_tt.txt` |
| stage on draw 1 at tt | residue 0.45 mV, offset -3.72 mV | `runs/stage_seed_1_tt.txt` |
| `make mc-step`, eight draws at tt and ss_hot | settling at most 0.064 mV | `runs/mc_step.txt` |
| `make mc-array`, eight draws at ss_cold and ff_hot | largest step 0.0992 %, reach at least 1.49995 % (draw 3 at ff_hot misses 1.5 %, listed in `signoff/pending`), correctable gain error at least -0.70 to +0.71 % | `runs/mc_array.txt` |
| `make crossings` | at ff -40 C, ff 1.08 V 85 C, ss with bcs and ff with wcs every row met except threshold_low at ff 1.08 V 85 C on its two samples (80.6 mV at 3 sigma); phase margins at least 69.0 and 80.6 deg (71.7 and 90.5 with fast high), start-up at most 7 cycles, booster stress at most 74.8 mV, and 60.9 mV at ff 1.32 V -40 C, which runs the stage with a 1 ns TMAX | `runs/crossings.txt` |
| comparator at ff 1.08 V 85 C, 20 samples | high threshold -27.0 to +17.2 mV and low -48.6 to +44.7 mV at 3 sigma, against 60 mV | `runs/comparator_crossing_ff_hot_low.txt` |
| `make sine` at tt and ss_cold | 0.36 and 0.77 mV against the 1.95 mV residue budget, after a fitted delay of 0.68 and 1.98 ns | `runs/sine.txt` |
| step at 10 MS/s from two starts | 0.039 and 0.020 mV, and 0.033 mV after twelve warm-up cycles | `runs/step_10msps_tt.txt` |
| switch resistances and booster stress | gate-source and gate-drain at most 1.394 V on a 1.32 V supply at ff_hot | `runs/switch_corners.txt` |
| bridge-node wiring of four layouts | 11.6 to 14.7 fF against 3 fF | `runs/bridge_wiring.txt` |
| stage at tt with 200 ohm per side at the input, comparator clock from ph1e and from s1e | worst residue 0.346 mV from ph1e and 0.287 mV from s1e, and from s1e 200 ohm and 50 ohm agree within 0.001 mV | `runs/source_200_ohm_tt.txt` |
| order of s1e and the comparator clock at tt, ss_cold and ff_hot | clkc rises 0.055, 0.089 and 0.039 ns after s1e falls | `runs/clock_order.txt` |
| stage at tt and 10 MS/s with fast high | 0.857 mW, residue 0.35 mV | `runs/power_fast_10msps_tt.txt` |
| comparator at vcm +-20 mV, ss_cold, and three attempts | the high threshold moves by -12.6 and +18.5 mV against 5 mV, at best -6.3 and +1.5 mV with a sigma twice today's | `runs/comparator_common_mode_ss_cold.txt` |

The 10 MS/s stretch row is judged at tt only. `make mc-step` also runs the nominal step at
10 MS/s and ss_hot, which leaves 3.7 mV, because 42 ns of hold are too short at that corner.

### CI time

That CI run took 1860 s of wall time on 8 cores, past the 30 minutes aimed at. The rows of the
stage took 1592 s and its four planted faults 204 s, the array's and the sub-ADC's
configurations about half a minute together, and the tests 28 s. Its largest items, as the sum
of each bench's run times over its corners and samples, were the stage testbench (2689 s), the
trim (1834 s), the wake-up (1649 s), the start-up (1279 s), the step (1275 s) and the ramp
(858 s) testbenches, about 11900 s in all, or 1490 s on 8 cores. signoff starts the runs row by
row, the specification's rows first, so the wake-up runs, which lead the project's rows, only
started 1030 to 1090 s into the rows, and the last of them (ss_hot, 509 s) ended the rows.
The stage testbenches now solve with KLU (`benches/fixture.spice`), which ran them about 10 %
faster in scratch runs of the stage at tt and of the step, ramp, start-up and standby
testbenches at ss_cold. The wake-up testbench now also finds the standby state of its positive
input by gmin stepping (design notes), so that run counts as many cycles as the negative one
(6 at ss_cold where it counted 3) and the wake-up runs take longer. The rows took 1610 s in the
run of 0b86c3e before KLU and 1481 s in the run of 7c3d68f on the same netlists, so two runs of
one circuit have differed by 129 s in the rows on this machine. Splitting each wake-up run into one
run for each input sign would let the two halves run side by side and shorten the end of the
rows, and is not done yet.

## Modes

The stage has two mode inputs beside the specification's ports. Both are full-swing logic
levels on the stage's supply, and both are low in every testbench unless it sets them.

With fast high, the bias mirror's input diode loses its switched half, so every leg of the
mirror doubles and the OTA's first stage runs at twice its current (140 uA in the tail). The
output stage then follows its own reference vbref2, from a copy of the vbref leg whose diode
has one more finger, so it runs at 1.75 times its current instead of twice. That keeps the
first-stage loads and the output PMOS out of triode at ss_hot. The vcmi leg loses half of its
PMOS at the same time, so vcmi keeps its level. With fast low the copy is off and vbref2 is
switched onto vbref, so every device carries the current it carried before. No switch sits in
the OTA's signal path.

With fast low, the devices of the modes still load a few nodes. On the same drawn blocks the
differential margin at ff_hot was 69.16 deg before the modes and is 68.98 deg with them, and
taking every power-down pull-up out gave 69.20 deg. The power at tt rose by 0.3 uW.
Stacking the v1 pull-ups won nothing back, so their cost is their capacitance rather than
their leakage. Stacking the control pull-ups won back 0.11 deg but left the noise testbench
with no operating point at tt (design notes), so they stay single devices. The settling figures
moved by less than the step testbench resolves, since two more warm-up cycles alone move the
5 MS/s figure by 0.008 to 0.014 mV, and the modes moved it by +0.0022 mV at ss_cold and
-0.0011 mV at ss_hot. Most of the change since the last CI run before the repairs (0.0132 to
0.0197 mV at ss_cold, 0.017 to 0.039 mV at 10 MS/s and tt) came with the comparator clock
taken from s1e. These figures come from scratch runs of the step, loop, standby, wake-up and
stage testbenches on the commits before and after each change, which are not kept under
`runs/`.

With pd high, a series PMOS opens the path from the ibias pin to the mirror and a second PMOS
holds the pin at vdd, where the bench's 10 uA source can circulate without a voltage to climb
to. Every bias line is held at its off rail, both CMFB control nodes and the first-stage
outputs are held at vdd, so the output stage holds both outputs at vss with its loads off.
The logic gates ph1 and ph2 low and holds ph1e high, so the input switches are open, the
summing nodes sit at vcmi (0 V in power-down), the output and first-stage shorts are closed and
the comparator clock stays low. The clocks may keep running. The logic also makes pdb, the
full-swing complement of pd, for the ladder's own power-down switch.

The mode rows are project rows of `signoff/auris.toml`, beside the specification's, and CI
judges them at every corner. Their figures are in the table of project rows under Results.

The standby current is the sum of the average currents that vdd, refp, refn and vcm deliver
over the third and fourth clock cycles with pd high and the clocks running. A source that takes
current back counts as zero, because that current was drawn from another source. The ladder's
switches open with pd, so refp and refn carry only leakage.

The wake-up testbench solves the operating point with pd high, which is the standby state,
and lets pd fall 1 ns into the first cycle with the clocks running. It runs once with the input
at -0.3 V and once at +0.3 V and judges every cycle as the start-up testbench does, through the
same include (`benches/cycles.spice`) and the same script. The power in fast mode at 10 MS/s
and tt, 0.857 mW, is recorded in `runs/power_fast_10msps_tt.txt`, from a run on the extracted
array, comparator and ladder. The planted fault
`tests/faults/fast_leg_tied_off.patch` ties the fast leg's switch off and is caught by
`settling_fast`.

Run the fast rows with two `--at` options, because a comma makes a sweep of one parameter:

    signoff sim signoff/auris.toml step --corner tt --at fclk=10e6 --at fast=1 --out build/signoff/step_fast

## Behavioural model

`model/auris_model.sv` is a real-number SystemVerilog model of the stage for Icarus. At the
fall of ph1e it samples vin and decides D from two thresholds, and while ph2 is high it settles
with one time constant towards

    vout = L + offset + k3 L^3,   L = [(1 + r) vin - r D Vref] / (1 + 1/(A0 beta))

where r = Cs/Cf at the trim code. Outside ph2 the outputs are shorted. The model reads its
parameters from a file, and every one of them comes from a block run at the same corner.

| parameter | from |
|---|---|
| r(code) for every code | array testbench, mean of both sides |
| A0, beta | loop testbench, DC gain and feedback factor of the hold-phase loop |
| time constant | step testbench, one exponential fitted to the full-scale step between a tenth of the step and 0.2 mV |
| thresholds | comparator testbench, +-Vref/4 plus their errors |
| Vref | comparator testbench, the reference at the pins |
| offset, k3 | least-squares fit to the transistor residue of the stage's 32-sample ramp |

The `model` testbench (`python3 -m auris.model`, a signoff command) runs these five testbenches
through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, all side by side. The stage ramp runs as four
transients of eight samples, each after two warm-up cycles at the level before its first
sample, and agrees with the single transient of the stage testbench within 0.002 mV
(`runs/model_tt.txt` against `runs/curves_tt/residue.txt`). It then
runs the model on the same 32 inputs and prints `model_error_mv`, the worst difference of the
residues. `model/ideal_backend.sv` is an ideal 8-bit quantiser of +-Vref, and
`benches/model_tb.sv` clocks the model and the back end and forms the 9-bit result
128 (D + 1) + back-end code. `make model-trim`, `make linearity` and `make spectrum` run the
production search, a 65536-sample ramp and coherent 4096-sample sines on the model with the
parameters of `make model` at tt. The model holds neither noise nor input tracking, so its
spectrum is that of the static errors alone, and it is the same at both tones.

## Trim and decision logic

`rtl/auris_ctrl.sv` holds the production trim search, the trim code register and the decision
registers for the digital correction. The search starts from code 0 and tries the bits from the
top, keeping a bit while the gain error at that code is negative, then takes the nearer of the
code found and the code above it, as `auris/trim.py` does. A code is measured at most once.

| port | direction | function |
|---|---|---|
| clk | in | converter clock, rising at the end of each hold phase (fall of ph2) |
| rst_n | in | asynchronous reset, active low |
| dp, dm | in | decisions of the stage |
| trim_start | in | starts a search |
| error_valid | in | gain_error holds the measurement of the code on trim4 ... trim0 |
| gain_error[15:0] | in | signed gain error of the residue slope against 2, in units of 0.001 % |
| code_load, code_in[4:0] | in | loads a stored code when no search runs |
| trim4 ... trim0 | out | trim code to the stage, 16 after reset |
| force_d0 | out | forces D = 0 while a search runs |
| trim_busy | out | a search runs |
| trim_done | out | the search has ended, held until the next start or load |
| decision_p, decision_m | out | dp and dm registered at the end of the hold phase |

Every input is sampled on the rising edge of clk.

| event | effect |
|---|---|
| reset asserted | code 16, every other output low, at once |
| trim_start high at an edge, no search running | first trial code 16 and force_d0 after that edge |
| error_valid high at an edge | the next trial code after that same edge, so measure each code after it appears |
| last measurement taken | the chosen code and trim_done one edge later, force_d0 low |
| code_load high at an edge, no search running | code_in on trim4 ... trim0 after that edge |
| every edge | decision_p and decision_m take dp and dm |

A search takes five or six measurements. The tester measures each code once it is on the trim
lines, as the production trim does on two cycles at +Vref/8 and -Vref/8 with D forced to 0,
and reports the gain error of that pair.

The `logic` testbench (`python3 -m auris.logic`) runs `benches/logic_tb.sv` in Icarus around
nine model stages with gain errors spread over the trim range, both ends and near a step
boundary among them, and checks that each search ends on the code with the smallest gain error,
measures the codes in the order of the reference search, and that the decision registers carry
the model's dp and dm on a ramp across both thresholds. It prints `failures`.
`benches/reset_tb.sv` drives every input through reset and random cycles and prints
`unknown_outputs`.

## Digital flow

`auris_ctrl` goes through the PDK's stock OpenROAD flow from `$FLOW_HOME` with
`flow/config.mk` and `flow/constraint.sdc`, and `python3 -m auris.flow` (the `flow` testbench,
or `make flow`) runs it in its own work folder, so nothing is written into the flow's tree. The
flow repairs the slow and fast corners together (`sg13g2_stdcell_slow_1p08V_125C.lib` and
`sg13g2_stdcell_fast_1p32V_m40C.lib`) to 0.1 ns of setup and hold margin. The script then counts
the violations left by the detailed router and times the routed block with its extracted
parasitics in OpenROAD at each corner alone, with derates of 0.95 and 1.05 on cells and nets.

The clock is constrained at 10 MS/s (100 ns) with 0.1 ns of uncertainty. dp and dm arrive
between 40 % and 55 % of the period after the clock edge, since they resolve at the fall of
ph1e, and the other inputs between 5 % and 30 %. The trim lines must reach the decoder within
40 % of the period, so that the trim switches settle in the sample phase, and the other
outputs within 30 %.

![Layout of auris_ctrl](doc/auris_ctrl_layout.png)

## Set-up

You need the tools on this machine's image: ngspice, xschem, KLayout with its Python module
(`$PYTHON_EXE`), Magic and Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command that judges every figure. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

Run the stage at the typical corner (it draws and extracts the array and the ladder first, then
prints D and the residue of every sample):

    make stage CORNER=tt

Run the tests:

    python3 -m pytest -q tests

`bash .ci/run` installs the Python packages, builds the netlists, draws and extracts the array,
the comparator and the ladder (`make layout lvs`), runs `signoff run` whole on
`signoff/cap_array.toml`, `signoff/subadc.toml` and `signoff/auris.toml`, runs the tests and
prints `signoff/pending`.

## Layout of the project

| path | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics (`cap_array.sch` and `thermometer.sch` are typed out by the scripts beside them) |
| `spice/` | the stage `auris` and its load `load_stage`, hand-written SPICE above the leaves |
| `model/` | the behavioural model `auris_model` and the ideal back end, real-number SystemVerilog |
| `rtl/` | `auris_ctrl`, the trim search and decision registers in SystemVerilog |
| `flow/` | the stock flow's configuration, constraints and track settings for `auris_ctrl` |
| `layout/` | `cap_array.py`, `comparator.py` and `ladder.py`, the KLayout scripts of the drawn blocks, `picture.py`, which draws their pictures and that of `auris_ctrl`, `reduce.py`, which reduces their extractions for the stage, `report.py` on the array's extraction, and `rules/` with the own checks of LU.b and the wide-line spacing |
| `benches/` | ngspice testbenches and their stimulus (`stimulus.py` types out the `input_*` and `clocks_step` files), and the configurations of the recorded runs (`crossings.toml`, `records.toml`) |
| `auris/` | measurement code: residue, offset, gain, settling, power, start-up, the production trim, the model, logic and flow testbenches, converter figures, the datasheet generator and tables of recorded runs |
| `tests/` | pytest tests, with their own cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `doc/` | design review, design notes, the generated datasheet and its pictures |
| `runs/` | results of runs recorded outside CI, and the tables of the last clean-clone CI run (`runs/ci/`) |

## Make targets

| target | what it does |
|---|---|
| `make netlists` | netlists every leaf with xschem into `build/xschem/` |
| `make layout` | draws `build/layout/cap_array.gds`, `comparator.gds` and `ladder.gds` and runs the own checks of LU.b and the wide-line spacing on each |
| `make lvs` | `signoff extract`, the LVS match and the extraction into `build/extracted/` of the array, the comparator and the ladder, the stage's reduced netlists of the array and the ladder through `layout/reduce.py`, then `layout/report.py` on the array |
| `make pex` | the same, then validates `signoff/auris.toml`, which takes that extraction through its `extracted` key |
| `make pictures` | the pictures of the drawn blocks in `doc/`, through `layout/picture.py` |
| `make stage CORNER=tt` | the stage on full-scale steps up and down and a 32-sample ramp at 5 MS/s |
| `make corners` | the same at every corner, in one `signoff sim` call after one extraction |
| `make mc SEEDS=8` | the trim at tt, the stage on one draw, the step bench at tt and ss_hot and the array bench at ss_cold and ff_hot, on mismatch draws (`mc-trim`, `mc-step`, `mc-array`) |
| `make crossings` | loop, switch, array, start-up, stage and comparator benches at the crossings of the ranges |
| `make sine` | the stage on coherent full-scale sines of 7 and 15 periods in 32 samples at tt and ss_cold |
| `make trim CORNER=tt SEED=7` | the production trim on two mismatch draws chosen by SEED (signoff sim runs at least two) |
| `make test` | the pytest tests |
| `make signoff` | `signoff run signoff/auris.toml` |
| `make model` | the model testbench at tt, recorded in `runs/model_tt.txt` with its parameters in `runs/model_parameters_tt.txt` |
| `make model-trim` | the production search on the model, beside the code that the transistors chose |
| `make linearity` | DNL and INL of the 9-bit result on a 65536-sample ramp through the model and an ideal back end |
| `make spectrum` | SNDR and SFDR of the 9-bit result on full-scale sines near 1 and 2.4 MHz |
| `make flow` | the stock OpenROAD flow of `auris_ctrl` and its timing at the slow and fast corners |
| `make curves` | the stage, step, loop and array testbenches at tt, recorded for the datasheet's curves |
| `make datasheet` | `doc/datasheet.md` and its curves from the records under `runs/`, with the specification's rows, the project's own rows of `signoff/auris.toml`, the array and the sub-ADC from the tables in `runs/ci/` |
| `make ci-tables CLONE=... CI_LOG=...` | copies the tables of a clean-clone CI run into `runs/ci/`: those of `signoff/cap_array.toml`, `signoff/subadc.toml` and `signoff/auris.toml`, the stage's sign-off log, and the array's and the sub-ADC's parts of the CI log with their report items (`runs/ci/README.txt`) |
