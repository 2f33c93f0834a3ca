| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the trim reference loop | at least 55 |  | deg |  |  |  | not measured |
