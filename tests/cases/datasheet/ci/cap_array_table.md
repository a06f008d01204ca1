| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest step of Cs/Cf between adjacent trim codes, from the extracted array alone with every other terminal held | at most 0.1 | 0.098279 | % | ff_hot | 0.098132 | 0.098279 | met |
