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
| trim4 ... trim0 | in | trim code, a higher code gives a larger Cs |
| dp, dm | out | D = +1 raises dp, D = -1 raises dm |
| vdd, vss | supply | |

## Results

Every figure in the first two tables comes from one run of `.ci/run` on a clean clone, with an
empty HOME, on 8 cores, of the revision that records the trim, mismatch, crossing and 10 MS/s
runs again. The commits after it change only the documents. ngspice simulated the schematic
netlists of every cell except `cap_array`, which is the drawn array extracted by Magic
(`make lvs`) and taken into the stage through the `extracted` key of `signoff/auris.toml`.
signoff labels these rows "schematic", because the other cells have no layout. The limits are
the specification's.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| residue error, steps and 32-sample ramp (mV) | 1.95 at tt | 0.33 | 0.23 | 0.38 | 0.49 |
| code errors (samples) | 0 | 0 | 0 | 0 | 0 |
| settling error, full-scale step (mV) | 0.9 | 0.013 | 0.013 | 0.019 | 0.013 |
| static error, eight ramp samples at fclk, trim code 15 (mV) | 1.0 | 0.33 | 0.24 | 0.39 | 0.50 |
| phase margin, differential loop (deg) | 60 | 75.3 | 85.0 | 74.4 | 69.2 |
| phase margin, worse CMFB loop (deg) | 50 | 105.2 | 87.5 | 102.3 | 104.6 |
| start-up, worse of both CMFB starts (cycles) | 10 | 6 | 5 | 4 | 7 |
| noise at 85 C, estimate from .noise plus kT/C (uV rms) | 250 | 216 | 212 | 212 | 226 |
| trim step (%) | 0.1 | 0.0981 | 0.0981 | 0.0981 | 0.0982 |
| trim reach down / up about the part's centre (%) | 1.5 | 1.518 / 1.518 | 1.517 / 1.517 | 1.518 / 1.517 | 1.518 / 1.518 |
| power at 5 MS/s (mW) | 1.0 at tt | 0.53 | 0.45 | 0.44 | 0.59 |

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
to 0.389. The stretch row, settling at 10 MS/s at tt, is 0.017 mV.

| figure | limit | result |
|---|---|---|
| threshold error at 3 sigma, 20 samples (mV) | +-60 at tt and ss_cold | high -21.8 to +25.4, low -23.7 to +22.6 |
| gain error after trim, eight mismatch seeds at tt (%) | +-0.1 | -0.023 to +0.024 |
| gain error at code 16 before trim, same seeds (%) | reported | +0.010 to +0.072 |
| output offset at tt, nominal (mV) | reported | -0.0005 |

The drawn array (`signoff/cap_array.toml`) has no DRC error, matches its schematic in LVS, and
meets its trim-step row at every corner (0.0981 to 0.0983 % on the array alone), and its planted
fault is caught. `layout/report.py`
gives 0 aF from any trim net to a summing node (at most 2 aF) and 5.9 aF of Cs/Cf route
asymmetry (at most 20 aF), but 12.7 fF of non-MIM capacitance on a bridge node against 3 fF
(listed in `signoff/pending`). The own checks find no N+ area outside an NWell (LU.b) and a
worst wide-line margin of 0.36 um on Metal5.

![Layout of the capacitor array](doc/cap_array_layout.png)

### Runs recorded outside CI

Each file under `runs/` names the command that made it on its first lines. The trim, mismatch,
crossing, sine and 10 MS/s runs were made on the circuit of this revision, with the extracted
array and schematic cells. The switch and comparator records are older, and their cells have
not changed since.

| run | result | file |
|---|---|---|
| production trim at tt, nominal | code 15 (-0.023 % at 15, +0.024 % at 16) | `runs/trim_tt_nominal.log` |
| `make mc-trim`, eight draws at tt | trimmed -0.023 to +0.024 %, codes 15 and 16 | `runs/mc_trim_tt.txt` |
| stage on draw 1 at tt | residue 0.31 mV, offset -3.76 mV | `runs/stage_seed_1_tt.txt` |
| `make mc-step`, eight draws at tt and ss_hot | settling at most 0.041 mV | `runs/mc_step.txt` |
| `make mc-array`, eight draws at ss_cold and ff_hot | largest step 0.0994 %, reach at least 1.511 %, correctable gain error at least -0.70 to +0.71 % | `runs/mc_array.txt` |
| `make crossings` | every row met at ff -40 C, ff 1.08 V 85 C, ss with bcs and ff with wcs, phase margins at least 69.2 and 80.6 deg, start-up at most 7 cycles | `runs/crossings.txt` |
| `make sine` at tt and ss_cold | 0.39 and 0.72 mV against the 1.95 mV residue budget, after a fitted delay of 0.76 and 1.98 ns | `runs/sine.txt` |
| step at 10 MS/s from two starts | 0.017 and 0.012 mV | `runs/step_10msps_tt.txt` |
| switch resistances and booster stress | gate-source and gate-drain at most 1.394 V on a 1.32 V supply at ff_hot | `runs/switch_corners.txt` |
| bridge-node wiring of four layouts | 11.6 to 14.7 fF against 3 fF | `runs/bridge_wiring.txt` |
| comparator at vcm +-20 mV, ss_cold | the high threshold moves by -12.6 and +18.5 mV, against 5 mV | `runs/comparator_common_mode_ss_cold.txt` |

The 10 MS/s stretch row is judged at tt only. `make mc-step` also runs the nominal step at
10 MS/s and ss_hot, which leaves 3.7 mV, because 42 ns of hold are too short at that corner.

### CI time

That CI run took 1020 s of wall time on 8 cores, within the 20 minutes aimed at before the
model, the logic and its flow land. The sign-off of the stage took 927 s for its rows and 60 s
for its planted fault, and all simulations added up to about 7000 CPU-seconds. The five
largest runs were the stage at ss_cold (609 s), tt (546 s), ss_hot (540 s) and ff_hot (525 s)
and the start-up at ss_cold (267 s).

## Set-up

You need the tools on this machine's image: ngspice, xschem, KLayout with its Python module
(`$PYTHON_EXE`), Magic and Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command that judges every figure. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

Run the stage at the typical corner (it draws and extracts the array first, then prints D and
the residue of every sample):

    make stage CORNER=tt

Run the tests:

    python3 -m pytest -q tests

`bash .ci/run` installs the Python packages, builds the netlists, draws and extracts the array
(`make layout lvs`), runs `signoff run` whole on `signoff/cap_array.toml` and
`signoff/auris.toml`, runs the tests and prints `signoff/pending`.

## Layout of the project

| path | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics (`cap_array.sch` and `thermometer.sch` are typed out by the scripts beside them) |
| `spice/` | the stage `auris` and its load `load_stage`, hand-written SPICE above the leaves |
| `layout/` | `cap_array.py`, the KLayout script of the drawn array, `report.py` on its extraction, and `rules/` with the own checks of LU.b and the wide-line spacing |
| `benches/` | ngspice testbenches and their stimulus (`stimulus.py` types out the `input_*` and `clocks_step` files), and the configurations of the recorded runs (`crossings.toml`, `records.toml`) |
| `auris/` | measurement code: residue, offset, gain, settling, power, start-up, the production trim, and tables of recorded runs |
| `tests/` | pytest tests, with their own cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `doc/` | design review, design notes, the layout picture |
| `runs/` | results of runs recorded outside CI |

## Make targets

| target | what it does |
|---|---|
| `make netlists` | netlists every leaf with xschem into `build/xschem/` |
| `make layout` | draws `build/layout/cap_array.gds` and runs the own checks of LU.b and the wide-line spacing on it |
| `make lvs` | `signoff extract`, the LVS match and the extraction into `build/extracted/cap_array.spice`, then `layout/report.py` |
| `make pex` | the same, then validates `signoff/auris.toml`, which takes that extraction through its `extracted` key |
| `make stage CORNER=tt` | the stage on full-scale steps up and down and a 32-sample ramp at 5 MS/s |
| `make corners` | the same at every corner, in one `signoff sim` call after one extraction |
| `make mc SEEDS=8` | the trim at tt, the stage on one draw, the step bench at tt and ss_hot and the array bench at ss_cold and ff_hot, on mismatch draws (`mc-trim`, `mc-step`, `mc-array`) |
| `make crossings` | loop, switch, array, start-up, stage and comparator benches at the crossings of the ranges |
| `make sine` | the stage on coherent full-scale sines of 7 and 15 periods in 32 samples at tt and ss_cold |
| `make trim CORNER=tt SEED=7` | the production trim on two mismatch draws chosen by SEED (signoff sim runs at least two) |
| `make test` | the pytest tests |
| `make signoff` | `signoff run signoff/auris.toml` |

Not built yet, and listed in `signoff/pending`: the behavioural model, `auris_ctrl` with its
flow, `make datasheet` and the planted faults of the model and the logic.
