| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current while converting | at most 10 | 3.93 | uA | tt | 3.93 | met on the schematic |
