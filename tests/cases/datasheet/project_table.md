| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| booster overstress | at most 100 | 71.2 | mV | ss_hot | 64.6 | 71.2 | met on the schematic |
| clock order | at least 0 | -0.012 | ns | ss_hot | -0.012 | 0.055 | missed on the schematic |
| settling error with fast high | at most 0.9 | 0.87 | mV | ss_hot fclk=10000000.0 fast=1.0 | 0.41 | 0.87 | met on the schematic |
| standby current | at most 5 | 1.8 | uA | tt | 1.8 | 1.8 | met on the schematic (stretch) |
