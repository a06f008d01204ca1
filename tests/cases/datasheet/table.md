| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| residue error | at most 1.95 | 0.5 | mV | ss_hot | 0.3 | 0.5 | met on the schematic |
| phase margin | at least 60 | 69 | deg | ss_hot | 69 | 75 | met on the schematic |
| threshold error | at least -60, at most 60 | 25.4 | mV | tt, 3sigma of 2 samples | -21.8 | 25.4 | met on the schematic |
| settling error | at most 0.9 | 1.2 | mV | ss_hot | 0.02 | 1.2 | missed on the schematic |
| offset | no limit | -0.4 | mV | tt | -3 | -0.4 | measured on the schematic (stretch) |
| model error | at most 0.5 |  | mV |  |  |  | not measured |
