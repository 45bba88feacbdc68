| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peaking time, both gains, Cdet 20 pF | at least 160, at most 240 | 189.69 | ns | fast | 189.69 | 209.24 | met on the schematic |
| stretch goal for the equivalent noise charge | at most 0.2 | 0.20086 | fC | typical | 0.20086 | 0.20086 | missed on the schematic (stretch) |
| false charge of a change to high gain at idle | at most 2 | 9.8688 | fC | typical | 9.8688 | 9.8688 | missed on the schematic |
| peak amplitude of the Verilog-A model against the transistors \| at 2 pC | at most 3 |  | % |  |  |  | not measured |
