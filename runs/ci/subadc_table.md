| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| error of the +Vref/4 threshold of the extracted comparator alone, from ideal ladder voltages, at 3 sigma | at least -60, at most 60 | -19.863 | mV | tt, 3sigma of 20 samples | -19.863 | 17.451 | met |
| error of the differential +Vref/4 tap pair of the extracted ladder alone, between ideal references, at 3 sigma | at least -60, at most 60 | -1.1793 | mV | ss_cold, 3sigma of 20 samples | -1.1793 | 0.4116 | met |
