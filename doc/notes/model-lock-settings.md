# Lock rows at every decimation and settle

## 1. Failure

The model bench runs its lock rows at every pair of decimation and settle values that the registers store, four decimations (1 to 4) and sixteen settles (0 to 15), and takes each row as the worst over the pairs. At the reset pair (decimation 2, settle 7) both channels lock within 1,856 UI with no failed start at tt, ss and ff, but the other pairs fail one row or the other. With them counted, lock_short and lock_long read 3,104 UI and lock_failures 38, 35 and 38 at tt, ss and ff.

The table below gives, for each decimation, the settles that met both rows at every corner, and each corner's lock time and failures at settle 7. The reset pair ran 1,000 starts a channel and every other pair 20, the starts chosen as in the bench's printed header.

| Decimation | Settles within 2,000 UI | Settles with no failure at tt, ss and ff | Lock time at settle 7 | Failures at settle 7 (tt, ss, ff) |
|---|---|---|---|---|
| 1 | 0 to 8 | none | 1,760 UI | 10, 6, 15 of 40 |
| 2 | 0 to 8 | 6 to 15 | 1,856 UI | 0, 0, 0 of 2,000 |
| 3 | 0 to 7 | 8 to 15 | 1,952 UI | 0, 1, 0 of 40 |
| 4 | 0 to 6 | 8 to 15 | 2,048 UI | 0, 1, 0 of 40 |

Only decimation 2 with a settle of 6, 7 or 8 met both rows at all three corners.

## 2. Cause

Lock time grows by three to five words for each step of settle, because the 16-code move and each of the four search steps wait out the settle, and by about three words for each step of decimation, because lock waits for three decisions at the set decimation after the fast words. A settle of 9 at decimation 2, or of 7 at decimation 4, exceeds 2,000 UI.

Below a settle of about 5 the search steps vote on words sampled on the code before the step, since a vote reaches the sequencer six words after its word was sampled (five words of latency and one of the deserialiser path). The search then ends off centre, and up to 38 of 40 starts fail at a settle of 0. At decimation 1 starts failed at every settle, 4 to 22 of 40 at settles of 5 and above, with the data phase after lock at 0.16 to 0.20 UI. That case was not traced here.

## 3. Fix

The logic part of the architecture (section 5) declares lock in words and lets the registers refuse a decimation or settle whose worst start the model does not fit. The bench takes its settings from the twin's register clamp, so once the clamp refuses those values the rows run on what remains. The code delay of the retiming bank (2.04, 2.22 and 1.93 ns at tt, ss and ff) was measured in these runs but not yet applied by the link model, so every figure here applies each code to the whole next word.

## 4. Runs

The figures come from `signoff sim signoff/fanburst.toml model --samples 0 -j 1` at tt and ff on commit a3ad38a and at ss on commit 16db559 (2026-12-21). The two commits differ only in how the bench reports the retiming bank's CPU time. The lock runs of all 64 settings took 237, 270 and 243 CPU seconds at tt, ss and ff, and the whole bench 510, 642 and 556.

## 5. Settings the registers keep

With the link model applying each code at the bit where the bank's output lands, and the logic's lock window, synchronisers and search start after the half-UI move in place, the twin was run again on the characterisations of the CI run of commit 2146cca with the code delays above, 200 starts a channel at each corner (2026-12-22). The registers were opened to every setting for this run only.

| Setting | Worst lock (tt, ss, ff) | Worst phase after lock (tt, ss, ff) | Failed starts (tt, ss, ff) |
|---|---|---|---|
| decimation 1, settle 7 | 1,856 UI at each | 0.200, 0.183, 0.209 UI | 104, 87, 125 of 400 |
| decimation 2, settle 7 | 1,920 UI at each | 0.133, 0.121, 0.136 UI (300 starts a channel) | 0, 0, 0 |
| decimation 3, settle 7 | 1,984 UI at each | 0.133, 0.176, 0.130 UI | 0, 1, 0 of 400 |
| decimation 4, settle 7 | 2,048 UI at each | 0.154, 0.236, 0.136 UI | 2, 3, 0 of 400 |
| decimation 2, settle 8 | 2,048 UI at each | 0.128, 0.127, 0.131 UI | 0, 0, 0 of 400 |

The register block therefore stores decimation 2 and settle 7 whatever is written, and the model bench's lock rows run on that one setting with 1,000 starts a channel.
