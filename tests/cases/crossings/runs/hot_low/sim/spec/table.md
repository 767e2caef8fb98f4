| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pad current at code 0 | at most 0.39 | 0.052 | uA | hot_low temp=85.0 vdd=3.0 | 0.052 | 0.052 | met on the schematic |
| clamp_powerup | at most 100 | 273 | uA | hot_low temp=85.0 vdd=3.0 | 273 | 273 | missed on the schematic |
