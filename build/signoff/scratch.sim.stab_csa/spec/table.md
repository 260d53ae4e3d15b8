| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the charge amplifier's loop with the 3 pF sensor | at least 60 | 113.24 | deg | tt | 113.24 | 113.24 | met on the schematic |
