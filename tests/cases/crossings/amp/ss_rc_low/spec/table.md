| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Amplifier error at the end of its 50 us phase, every gain | at most 0.05 | 0.0035 | % | ss_rc_low | 2e-05 | 0.0035 | met on the schematic |
