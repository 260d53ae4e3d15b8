| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the second shaper stage's loop with the 1 pF load | at least 60 | 61.288 | deg | ff_70c_1v90 | 61.288 | 61.288 | met on the schematic |
