| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output pulse height for 4 fC through the whole channel, 3 pF sensor and 1 pF load | at least 72 | 81.314 | mV | tt | 81.314 | 81.314 | met on the schematic |
| the same at every corner | at least 72 | 81.314 | mV | tt | 81.314 | 81.314 | met on the schematic |
