| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the first shaper stage's loop | at least 60 | 97.852 | deg | tt | 97.852 | 97.852 | met on the schematic |
