# c2c: clock bench too slow for both temperature ends

## 1. Failure

Run at both ends of the temperature range with sixteen whole deser cells on its clock output, the c2c bench took 293 CPU seconds at ss (`signoff sim signoff/fanburst.toml c2c --corner ss`, 2026-12-20). Each clock run took 87 s and each data run 29 s, against the block benches' budget of under a minute a run.

## 2. Cause

The clock run carried about 3,000 PSP transistors for 5.6 ns, most of them in the flops of the fifteen deser cells that only load the clock net. The data run compared 136 bits, more than a converter with no memory needs.

## 3. Fix

The clock run now simulates one deser cell and wclk, and gives the other fifteen ck and wck pins their charge, measured by a short ramp of the real pins at the same corner and temperature (fanburst.pins). The ck pin is a single inverter gate, so the charge stands in for it well, and with capacitors the duty cycle reads within 0.6 % of the run with whole cells (55.9 % against 55.3 % at ss, -5 C). The data run compares 64 bits after the preamble.

The table below gives the figures of the runs of 2026-12-20 at both ends. The fast corner at 105 C is the worst case for the duty cycle and sits 1.1 % above its lower limit of 40 %.

| Corner | Errors | Duty at -5 C | Duty at 105 C | Duty at 27 C | CPU |
|---|---|---|---|---|---|
| tt | 0 of 64 | | | 49.6 % | 26 s |
| ss | 0 of 64 each | 55.9 % | 54.6 % | | 47 s |
| ff | 0 of 64 each | 45.7 % | 41.1 % | | 60 s |
