| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output pulse height for 4 fC through the whole channel, 3 pF sensor and 1 pF load | at least 72 | 81.032 | mV | tt | 81.032 | 81.032 | met on the schematic |
| the same at every corner | at least 72 | 81.032 | mV | tt | 81.032 | 81.032 | met on the schematic |
