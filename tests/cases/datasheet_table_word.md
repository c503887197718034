| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current in filter mode | at most 1.2 | low | mA | tt | 1.02 | 1.02 | met |
