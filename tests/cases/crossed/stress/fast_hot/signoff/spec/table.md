| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest npn13G2 collector-emitter voltage | at most 1.6 | 1.52 | V | fast_hot | 1.52 | 1.52 | met on the schematic |
| largest npn13G2 base-collector forward bias | at most 0.4 | 0.45 | V | fast_hot | 0.45 | 0.45 | missed on the schematic |
