| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias start-up from a 1 ms supply ramp, counted from the supply reaching 1.62 V | at most 10 | 0 | us | tt | 0 | 0 | met on the schematic |
| Bias start-up from a 1 ms supply ramp, counted from the start of the ramp | no limit | 620.95 | us | tt | 620.95 | 620.95 | measured on the schematic (stretch) |
