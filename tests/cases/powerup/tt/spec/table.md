| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Count of the first sample after power-up | at least -1, at most 1 | -0.091998 | counts | tt rsensor=10000.0 | -0.091998 | -0.027931 | met on the schematic |
| Amplifier output of the first sample after power-up | at least 0.4, at most 1.2 | 0.51354 | V | tt rsensor=10000.0 | 0.51354 | 0.77748 | met on the schematic |
