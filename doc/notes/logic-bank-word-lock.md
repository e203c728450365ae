# Lock time with the retiming bank's word

## 1. Failure

Once the link model applied each code change at the sampler period where the retiming bank's output lands, and every search step and the lock window waited for the first word sampled wholly on the new code, the logic bench (`signoff sim signoff/fanburst.toml logic -j 1`, 2026-12-21) locked 4 words later than before in every lock case. Two cases missed their rows:

| Case | Lock before | Lock after the change |
|---|---|---|
| tracking_200_ppm | 1,856 UI | 2,208 UI |
| start_in_crossing_window | 1,888 UI | no lock in its run of 2,112 UI |

## 2. Cause

With the codes loaded a word after the phase register, a load at edge s reaches the pins two thirds into the word sampled after edge s + 1, so the first clean word is counted by the sequencer at edge s + 8. Each search step and the wait after the half-UI move therefore grew from 7 to 8 words. Lock was also moved behind the latency: the decisions that count must follow the words sampled before the last fast word's code was in force, 7 words after the fast words, where lock_words decisions at the set decimation had followed them at once.

## 3. Fix

Three changes win the words back without voting on a mixed word.

1. A code load (search step or half-UI move) reaches the interpolator code registers at the edge that makes it, from candidates registered a word ahead. Loads then need a settle of 7 words (SETTLE_MIN), which is the register's reset value. Tracking decisions still reach the codes a word after the phase (LATENCY_WORDS stays 5), because the decode after the vote sign does not close at the slow corner (note "Loop decision paths at the slow corner").
2. When the 7 words after the fast words have passed, the loop filter drops the partial vote sum and restarts its decimation count, so lock comes exactly 7 words and two decisions after the fast words, rather than at the next two decision slots whose windows begin after them.
3. After the half-UI move the wait is 2 words shorter than a search step's. The detection word and the search's first vote word follow it, so the first step votes on the same clean words as a later step would.

The logic bench of the same day then passed all 12 cases, with lock at 1,696 to 1,984 UI and no search or lock vote on a word that holds a code change.

The twin on the saved characterisations of the CI run of commit 2146cca (code_delay_s taken as 2.05 ns at tt, 2.3 ns at ss and 1.95 ns at ff, 200 starts a channel at 100 ppm with 17 mV of offset) gives the worst starts below. Settle values below 7 behave as 7.

| Decimation, settle | Corner | Worst lock (short, long) | Worst phase after lock (short, long) | Starts failed |
|---|---|---|---|---|
| 2, 7 | tt | 1,952 UI, 1,952 UI | 0.110 UI, 0.115 UI | 0 |
| 2, 7 | ss | 1,952 UI, 1,952 UI | 0.121 UI, 0.140 UI | 0 |
| 2, 7 | ff | 1,952 UI, 1,952 UI | 0.127 UI, 0.118 UI | 0 |
| 2, 8 | tt, ss, ff | 2,048 UI | 0.108 to 0.127 UI | 0 |
| 3, 7 | tt, ss, ff | 2,016 UI | 0.106 to 0.176 UI | 0 to 1 |
| 4, 7 | tt, ss, ff | 2,080 UI | 0.118 to 0.236 UI | 0 to 2 |
| 1, 7 | tt, ss, ff | 1,888 UI | 0.176 to 0.219 UI | 36 to 66 a channel |

Only a decimation of 2 with a settle of 7 holds the lock row (2,000 UI) and the phase limit (0.15 UI) at every corner, with 48 UI of margin. The register block must refuse the other decimations and every settle value but 7 (note "Decimation of 1").
