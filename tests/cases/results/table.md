| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Average power at 10 kOhm and 1.2 kS/s, phase charges over the schedule plus idle and logic | at most 10 | 7.4778 | uW | tt | 7.4778 | 7.4778 | met on the schematic |
| Sensor node settling to 0.05% after excitation, 10 MOhm with 2 pF | at most 300 | 271.5 | us | slow | 240 | 271.5 | met on the schematic |
| Amplifier loop phase margin, every gain | at least 60 | 68.2 | deg | slow | 68.2 | 75 | met on the schematic |
| Count of a 14.1 mV residue against the interpolation from 5 and 40 mV | at least -1, at most 1 | -0.6 | counts | fast | -0.6 | 0.4 | met on the schematic |
| Model: probability of a wrong sub-range over 15 log-spaced sensors, 1.62 V, every die | at most 0.0001 | 3e-18 | per sample | tt | 1e-20 | 3e-18 | met on the schematic |
| Extracted latch offset after auto-zero, before trim, 1.62 V | at most 1.5 | 0.0195 | mV | slow, sigma of 40 samples | 0.0195 | 0.0195 | met on the schematic |
