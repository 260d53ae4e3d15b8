| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the second shaper stage's loop with the 1 pF load | at least 60 | 64.317 | deg | tt | 64.317 | 64.317 | met on the schematic |
