| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ones density over the 128 bits | 0.605 to 0.645 | 0.633 | | ss_cold | 0.625 | 0.633 | met on the schematic |
| Supply current while converting | at most 10 | 3.93 | uA | tt | 3.93 | 3.93 | met on the schematic |
| First-integrator phase margin | at least 55 | 67.3 | deg | ff_hot | 67.3 | 82.2 | met on the schematic |
