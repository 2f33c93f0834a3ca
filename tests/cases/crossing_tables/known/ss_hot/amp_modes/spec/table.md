| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smaller output excursion at the strobe for a remaining offset of 0.1 LSB either way | at least 40 | 25.795 | mV | ss_hot | 25.795 | 25.795 | missed on the schematic |
