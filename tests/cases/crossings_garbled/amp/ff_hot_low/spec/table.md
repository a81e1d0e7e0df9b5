| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Amplifier error at the end of its 50 us phase | at most 0.05 | 0.0021 |
