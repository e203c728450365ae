| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest CTLE boost at 5 GHz over DC gain | at most 0 |  | dB |  |  |  | not measured |
| largest CTLE boost at 5 GHz over DC gain | at least 14 |  | dB |  |  |  | not measured |
| CTLE boost codes | at least 4 |  |  |  |  |  | not measured |
| largest boost step between adjacent CTLE codes | at most 5 |  | dB |  |  |  | not measured |
