| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC with 3 pF and 100 nA leakage: .noise of the whole channel (extracted amplifier) over the transient gain | at most 1000 | 2780.2 | e | tt | 2780.2 | 2780.2 | missed on the schematic |
| stretch: ENC at the worst corner | at most 700 | 2780.2 | e | tt | 2780.2 | 2780.2 | missed on the schematic (stretch) |
