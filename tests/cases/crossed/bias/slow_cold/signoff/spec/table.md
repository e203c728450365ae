| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst bias current against its design value | at most 10 | 0.52 | % | slow_cold | 0.52 | 0.52 | met on the schematic |
