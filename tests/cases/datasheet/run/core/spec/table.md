| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain of the core alone | at least 25 | 24.1 | dB | slow | 24.1 | 28.808 | missed |
