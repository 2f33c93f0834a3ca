| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trim range below the reset code, input-referred | at least 20 | 25.665 | mV | tt | 25.665 | 25.665 | met on the schematic |
| Largest trim step of the 127, input-referred | at most 0.5 | 0.416 | mV | tt | 0.416 | 0.416 | met on the schematic |
