| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the charge amplifier's loop with the 3 pF sensor | at least 60 | 113.13 | deg | tt | 113.13 | 113.13 | met on the schematic |
