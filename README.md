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

Every figure below comes from ngspice on the schematic netlists, with estimated wire loads and
no extracted layout, in one run of `.ci/run` (`signoff run signoff/auris.toml`) on a clean clone
of this revision. The limits are the specification's.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| residue error, ramp and steps (mV) | 1.95 at tt | 0.41 | 0.41 | 0.40 | 0.52 |
| code errors (samples) | 0 | 0 | 0 | 0 | 0 |
| settling error, full-scale step (mV) | 0.9 | 0.013 | 0.008 | 0.030 | 0.021 |
| static error, slow ramp, trim code 17 (mV) | 1.0 | 0.41 | 0.41 | 0.39 | 0.52 |
| phase margin, differential loop (deg) | 60 | 77.7 | 87.1 | 78.2 | 70.8 |
| phase margin, worse CMFB loop (deg) | 50 | 105.6 | 94.1 | 102.1 | 107.3 |
| OTA DC gain (dB) | | 75.9 | 77.0 | 72.8 | 74.1 |
| start-up (cycles) | 10 | 6 | 9 | 6 | 8 |
| noise at 85 C, estimate from .noise plus kT/C (uV rms) | 250 | 205 | 208 | 208 | 212 |
| trim step (%) | 0.1 | 0.0983 | 0.0983 | 0.0983 | 0.0984 |
| trim reach down / up (%) | 1.5 | 1.523 / 1.525 | 1.525 / 1.521 | 1.525 / 1.521 | 1.521 / 1.528 |
| power at 5 MS/s (mW) | 1.0 at tt | 0.53 | 0.46 | 0.45 | 0.59 |

The stretch row, settling at 10 MS/s, printed 0.028 mV at tt, but earlier runs that differed
only in the operating point gave up to 0.85 mV, so the figure is not trusted yet (see the
design notes).

| figure | limit | result |
|---|---|---|
| threshold error at 3 sigma, 20 samples (mV) | +-60 at tt and ss_cold | high -21.8 to +25.4, low -23.7 to +22.6 |
| gain error after trim, eight mismatch seeds at tt (%) | +-0.1 | -0.013 to +0.024 (codes 16 to 19) |
| gain error at code 16 before trim, same seeds (%) | reported | -0.128 to -0.006 |
| output offset, nominal and mismatch draw 1 at tt (mV) | reported | -0.0004 and -3.7 |

The output offset on a mismatch draw, and the stage's residue on that draw (0.43 mV), are in
`runs/stage_seed_1_tt.txt`. The typical trim code 17 comes from the production trim on the
nominal circuit at tt (`runs/trim_tt_nominal.log`). That CI run took 1708 s (about 28 minutes) of wall
time on 8 cores, almost all of it in `signoff run`.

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
| `make stage CORNER=tt` | the stage on a 32-sample ramp and full-scale steps at 5 MS/s |
| `make corners` | the same at every corner |
| `make mc SEEDS=8` | the trim at tt, the stage on one draw, the step bench at tt and ss_hot and the array bench at ss_cold and ff_hot, on mismatch draws (`mc-trim`, `mc-step`, `mc-array`) |
| `make crossings` | loop, switch, array, start-up, stage and comparator benches at the crossings of the ranges |
| `make sine` | the stage on coherent full-scale sines of 7 and 15 periods in 32 samples at tt and ss_cold |
| `make trim CORNER=tt SEED=7` | the production trim on two mismatch draws chosen by SEED (signoff sim runs at least two) |
| `make test` | the pytest tests |
| `make signoff` | `signoff run signoff/auris.toml` |

Not built yet, and listed in `signoff/pending`: the behavioural model, `auris_ctrl` with its
flow, `make datasheet` and the planted faults of the model and the logic.
