| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst bias current against its design value | at most 10 | 12.5 | % | fast_hot | 12.5 | 12.5 | missed on the schematic |
