| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pad current at code 0 | at most 0.39 |  |  |  |  |  | not measured |
