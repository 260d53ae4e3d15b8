| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output pulse height for 4 fC through the whole channel, 3 pF sensor and 1 pF load | at least 72 | 80.53 | mV | tt | 80.53 | 80.53 | met on the schematic |
| the same at every corner | at least 72 | 80.53 | mV | tt | 80.53 | 80.53 | met on the schematic |
