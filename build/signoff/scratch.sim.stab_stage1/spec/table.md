| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the first shaper stage's loop | at least 60 | 92.986 | deg | tt | 92.986 | 92.986 | met on the schematic |
