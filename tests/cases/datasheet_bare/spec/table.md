| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bandpass f0 at the calibrated code | at least 19.2, at most 20.8 | 19.9 | MHz | tt | 19.9 | 19.9 | met |
