| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peaking time, both gains, Cdet 20 pF | at least 160, at most 240 | 189.69 | ns | fast | 189.69 | 209.24 | met on the schematic |
| stretch goal for the equivalent noise charge | at most 0.2 | 0.20086 | fC | typical | 0.20086 | 0.20086 | missed on the schematic (stretch) |
