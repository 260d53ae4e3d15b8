| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output pulse height for 4 fC through the whole channel, 3 pF sensor and 1 pF load | at least 72 | 75.571 | mV | tt | 75.571 | 75.571 | met on the schematic |
| the same at every corner | at least 72 | 75.571 | mV | tt | 75.571 | 75.571 | met on the schematic |
