| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst residue error against 2*Vin - D*Vref, offset removed, over the full-scale ramp and step at 5 MS/s | at most 1.95 | 0.2873 | mV | tt | 0.2873 | 0.2873 | met on the schematic |
| samples whose decision lies outside the redundancy or is undefined, or whose residue, offset removed, leaves +-(Vref + 1.95 mV) | at most 0 | 0 | samples | tt | 0 | 0 | met on the schematic |
| untrimmed output offset, reported and left to the redundancy | no limit | -0.0002293 | mV | tt | -0.0072841 | -2.6352e-05 | measured on the schematic (stretch) |
| differential settling error at the end of hold on a full-scale step, against the fully settled value | at most 0.9 | 0.023784 | mV | ss_hot | 0.0030288 | 0.023784 | met on the schematic |
| the same settling error at 10 MS/s | at most 0.9 | 0.038885 | mV | tt fclk=10000000.0 | 0.038885 | 0.038885 | met on the schematic (stretch) |
| worst static residue error over the full ramp with the typical trim code held, offset removed | at most 1 | 0.38618 | mV | ss_hot | 0.23526 | 0.38618 | met on the schematic |
| gain error after the production trim, on each mismatch seed | at least -0.1, at most 0.1 | -0.023839 | % | tt sample 1 | -0.023839 | 0.018249 | met on the schematic |
| gain error at the middle trim code, before the trim | no limit | 0.072917 | % | tt sample 1 | 0.0075182 | 0.072917 | measured on the schematic (stretch) |
| largest change of the sampling capacitor between adjacent trim codes | at most 0.1 | 0.098172 | % | ff_hot | 0.098066 | 0.098172 | met on the schematic |
| how far code 0 lowers the sampling capacitor below the centre of the code range, in percent of Cf | at least 1.5 | 1.5174 | % | ss_cold | 1.5174 | 1.5184 | met on the schematic |
| how far code 31 raises the sampling capacitor above the centre of the code range, in percent of Cf | at least 1.5 | 1.5172 | % | ss_cold | 1.5172 | 1.5181 | met on the schematic |
| phase margin of the differential loop at the hold-phase feedback factor | at least 60 | 68.984 | deg | ff_hot | 68.984 | 85.032 | met on the schematic |
| phase margin of the worse of the two common-mode feedback loops | at least 50 | 87.442 | deg | ss_cold | 87.442 | 105.19 | met on the schematic |
| clock cycles from the supply ramp until the output common mode and the residue are right | at most 10 | 7 | cycles | ff_hot | 4 | 7 | met on the schematic |
| error of the +Vref/4 threshold, comparator and ladder, at 3 sigma | at least -60, at most 60 | -29.2 | mV | tt, 3sigma of 20 samples | -29.2 | 22.523 | met on the schematic |
| error of the -Vref/4 threshold, comparator and ladder, at 3 sigma | at least -60, at most 60 | -29.78 | mV | tt, 3sigma of 20 samples | -29.78 | 21.797 | met on the schematic |
| input-referred noise at 85 C, an estimate from .noise plus kT/C | at most 250 | 225.24 | uV rms | ff_hot temp=85 | 211.71 | 225.24 | met on the schematic |
| power at 5 MS/s from every supply and reference, ladder and bias included | at most 1 | 0.52624 | mW | tt | 0.52624 | 0.52624 | met on the schematic |
| worst residue difference between the model and the transistors on a 32-sample ramp | at most 0.5 | 0.019474 | mV | tt | 0.019474 | 0.019474 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| outputs still unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| violations left by the kit's stock flow after detailed routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack at the slow corner with a 5% derate | at least 0 | 44.968 | ns | tt | 44.968 | 44.968 | met |
| worst hold slack at the slow corner with a 5% derate | at least 0 | 0.37055 | ns | tt | 0.37055 | 0.37055 | met |
| worst setup slack at the fast corner with a 5% derate | at least 0 | 44.938 | ns | tt | 44.938 | 44.938 | met |
| worst hold slack at the fast corner with a 5% derate | at least 0 | 0.09467 | ns | tt | 0.09467 | 0.09467 | met |
| clock cycles from the fall of pd until the output common mode and the residue are right | at most 10 | 6 | cycles | ss_cold | 3 | 6 | met on the schematic |
| settling error on a full-scale step at 10 MS/s with fast high | at most 0.9 | 0.31694 | mV | ss_hot fast=1 fclk=10000000.0 | 0.0089242 | 0.31694 | met on the schematic |
| current drawn from vdd, refp, refn and vcm with pd high and the clocks running | at most 5 | 1.1509 | uA | ff_hot | 0.029033 | 1.1509 | met on the schematic |
| phase margin of the differential loop with fast high | at least 60 | 71.646 | deg | ff_hot fast=1 | 71.646 | 92.933 | met on the schematic |
| phase margin of the worse common-mode loop with fast high | at least 50 | 96.506 | deg | ss_cold fast=1 | 96.506 | 110.64 | met on the schematic |
| largest gate-source or gate-drain voltage of any boosted device over the stage run, less the supply | at most 100 | 76.598 | mV | ss_cold | 55.873 | 76.598 | met on the schematic |
| least time from the fall of s1e, which opens the summing nodes, to the rise of the comparator clock | at least 0 | 0.040879 | ns | ff_hot | 0.040879 | 0.09438 | met on the schematic |
