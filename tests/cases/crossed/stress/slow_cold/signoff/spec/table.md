| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest npn13G2 collector-emitter voltage | at most 1.6 |  | V |  |  |  | not measured |
| largest npn13G2 base-collector forward bias | at most 0.4 |  | V |  |  |  | not measured |
