| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Count of the first sample after power-up | at least -1, at most 1 | 0.34899 | counts | slow rsensor=242340.0 | -0.22824 | 0.34899 | met on the schematic |
| Amplifier output of the first sample after power-up | at least 0.4, at most 1.2 | 0.51147 | V | slow rsensor=10000.0 | 0.51147 | 0.77469 | met on the schematic |
