# c2c bench CPU time

## 1. Failure

The c2c bench took 33.9 CPU seconds at tt, 79.0 at ss and 67.4 at ff
(signoff sim signoff/fanburst.toml c2c, 2026-12-21), where a block bench must
stay under 45 seconds a run with both temperature ends together.

## 2. Cause

The data deck takes about three quarters of each run. At tt it took 3,883
time points and 14,556 Newton iterations for its 72 bits. Device evaluation
took 88 % of the time, most of it in the 205 sg13_lv devices of the loading
deser cell, so KLU would save little. A 20 ps step limit alone allows 2,940
points. The PWL data source and the PWL deser clock added the rest, because
each of their 364 corners is a breakpoint that restarts the step. The clock deck (2.2 s at tt) and the pin
charge deck take the rest.

## 3. Fix

In the data deck the data pair and the deser clock are B sources, each a sum
of rounded linear ramps with the crossings and 10-90 % times of the PWL
streams they replace. The data deck then takes about 2,950 time points. The clock
deck keeps its PWL source, because the duty cycle rows are read there and
the deck is short.

The table below compares the bench before and after (signoff sim, 2026-12-21,
04:26 to 04:29 before and 05:07 to 05:10 after). The 4 ps columns are scratch
runs of the new data deck with a 4 ps step limit at tt and at ff, 105 C, on
the same day.

| Figure | tt before | tt after | tt 4 ps | ss before | ss after | ff before | ff after | ff 105 C 4 ps |
|---|---|---|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bits | 64 | 64 | 64 | 64 | 64 | 64 | 64 | 64 |
| delay at -5 C (ps) | | | | 418.24 | 418.62 | 239.56 | 239.00 | |
| delay at 105 C (ps) | | | | 415.75 | 416.26 | 228.97 | 231.25 | 229.02 |
| delay at 27 C (ps) | 311.52 | 313.43 | 311.69 | | | | | |
| duty at -5 C (%) | | | | 55.909 | 55.909 | 45.705 | 45.705 | |
| duty at 105 C (%) | | | | 54.557 | 54.557 | 41.052 | 41.052 | 41.052 |
| duty at 27 C (%) | 49.596 | 49.596 | 49.596 | | | | | |
| power (mW) | 0.5771 | 0.57703 | 0.57691 | 0.48867 | 0.48866 | 0.70868 | 0.70857 | |
| clock power (mW) | 0.88413 | 0.88413 | 0.88413 | 0.77324 | 0.77324 | 1.0314 | 1.0314 | |
| CPU (s) | 33.9 | 22.4 | | 79.0 | 51.7 | 67.4 | 46.0 | |

The delay is the one figure that moves. Without breakpoints the input edges
are crossed in 20 ps steps, and the converter's output then comes 1.7 ps
(tt) to 2.2 ps (ff, 105 C) later than in a 4 ps run, where the PWL runs were
within 0.2 ps of it. A uniform 19.5 ps step, or a 40 ps limit under a tighter
trtol, does not bring it back.

The ss run at 51.7 s and the ff run at 46.0 s are still above the 45 s
budget.
