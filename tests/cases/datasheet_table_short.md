| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current in filter mode | at most 1.2 | 1.02 | mA | tt | 1.02 | met |
