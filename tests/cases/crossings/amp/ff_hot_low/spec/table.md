| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Amplifier error at the end of its 50 us phase, every gain | at most 0.05 | 0.0021 | % | ff_hot_low | 1e-05 | 0.0021 | met on the schematic |
| Lowest summing-node voltage at every gain (design review R1) | at least 0 | -0.012 | V | ff_hot_low | -0.012 | 0.41 | not met on the schematic |
