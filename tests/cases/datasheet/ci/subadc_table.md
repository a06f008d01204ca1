| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| error of the +Vref/4 threshold of the extracted comparator alone, from ideal ladder voltages, at 3 sigma | at least -60, at most 60 | -19.93 | mV | tt, 3sigma of 20 samples | -19.93 | 17.52 | met |
| error of the differential +Vref/4 tap pair of the extracted ladder alone, between ideal references, at 3 sigma | at least -60, at most 60 | -1.1805 | mV | ss_cold, 3sigma of 20 samples | -1.1805 | 0.41227 | met |
