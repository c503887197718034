| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential gain \|d/bp\| at 1 MHz | at least 0.8, at most 0.95 | 0.88965 |  | ff_cold | 0.87197 | 0.88965 | met |
| Supply current in filter mode | at most 1.2 | 1.02 | mA | tt | 1.02 | 1.02 | met |
