| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Count of the first sample after power-up | at least -1, at most 1 | -0.71051 | counts | fast rsensor=1e+07 | -0.71051 | 0.07932 | met on the schematic |
| Amplifier output of the first sample after power-up | at least 0.4, at most 1.2 | 0.51505 | V | fast rsensor=10000.0 | 0.51505 | 0.77964 | met on the schematic |
