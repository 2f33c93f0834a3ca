| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Offset after trim, nominal typical run | at least -1.5, at most 1.5 | -0.1799 | mV | ss_cold | -0.1799 | -0.1799 | met on the schematic |
| Supply current including the load current | at most 600 | 343.16 | uA | ss_cold | 343.16 | 343.16 | met on the schematic |
| Offset after trim, over mismatch | at least -1.5, at most 1.5 | -0.4384 | mV | ss_cold sample 2 | -0.4384 | 0.2 | met on the schematic |
| Calibration done after reset release | at most 40 | 19.102 | us | ss_cold sample 1 | 19.102 | 19.102 | met on the schematic |
