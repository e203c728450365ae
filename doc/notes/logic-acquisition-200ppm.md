# Acquisition at 200 ppm

## 1. Failure

The logic bench case tracking_200_ppm failed in the first logic bench run (`signoff sim signoff/fanburst.toml logic --corner tt`, 2026-12-20, synthetic long channel at CTLE code 5, RTL in Icarus against the link model, integral gain 4). The loop reported lock at 1344 UI, but the data phase reached +0.190 UI from eye centre within the first 256 bits after lock, against the 0.15 UI limit. Over the following 12,800 UI the phase came back inside the limit and the PRBS7 checker counted no errors.

The model bench failed the tracking row at ss (`signoff sim signoff/fanburst.toml model --corner ss`, 2026-12-21, the first run after the characterisation started from 60 % of VCC). The track_phase_ui figure was 0.191 UI at +200 ppm and 0.108 UI at -200 ppm against the 0.15 UI limit, with 0.127 UI at tt and 0.128 UI at ff. The tracking case locked at 1,440 UI from its start phase of 0.37 UI, and its worst phase (0.194 UI) came at the lock instant. From 3,000 UI onwards the phase stayed below 0.097 UI.

## 2. Cause

Each binary-search step waits 7 word clocks for the votes of its new code (5 in the logic and 2 in the demultiplexer and deserialiser path), so the four steps take 32 words. At 200 ppm the phase drifts about 0.05 UI a step, and the shrinking steps cannot recover drift that builds up after the first one, so the search can end up to 0.19 UI off. With a decimation of 2 the proportional path slews 0.25 code a word against a drift of 0.2 code a word. The frequency term, at 4/1024 code a decision, took about 8,000 UI to learn the offset, and the lock flag comes after 4 decisions of tracking, inside the catch-up.

The second failure has the same cause. The search takes about 32 words, and at 200 ppm the sampling phase drifts 0.2 code a word, so up to 6 codes of drift build up that the last steps of 2 and 1 codes cannot take out. Tracking at decimation 2 then gains only 0.05 code a word on the drift until the frequency term has grown, and with 12/1024 code a decision that takes about 24 decisions. The lock flag came after 6 decisions, while the phase still lagged by about 0.19 UI.

## 3. Fix

The reset value of integral_gain is now 12 (12/1024 code a decision). In the same bench case the worst phase after lock is -0.088 UI, and the case passes. The margin is still small right after lock. Twin runs on the same model over 24 start phases at 200 ppm give a worst phase of 0.167 UI within 1024 UI of lock and 0.088 UI after that, and over 48 starts at 100 ppm 0.131 UI (long channel, code 5) and 0.107 UI (short channel, code 1), with lock by 1600 UI. The table below gives the changes tried on the twin, each over 16 to 48 start phases. Only the first is adopted.

| Change | Lock, 100 ppm, worst | Phase after lock, 200 ppm, worst | Phase after lock, 0 ppm, worst |
|---|---|---|---|
| Integral gain 12, lock after 4 decisions (adopted) | 1600 UI | 0.167 UI | 0.092 UI |
| Lock also waits for a reversal of the decision | 2112 UI | 0.144 UI | 0.092 UI |
| One-code proportional step until lock, lock after 6 decisions | 1760 UI | 0.150 UI | 0.144 UI |
| Decimation 1, integral gain 4 | 1600 UI | 0.215 UI | not run |

For the second failure, tracking decides on every word for its first FAST_WORDS words (10), whatever the decimation register holds, and then runs at the register's decimation. The integral gain a decision is unchanged, so the frequency term also learns twice as fast in those words. The reset value of lock_words is 3, and its decisions are counted only after the fast words. The lock flag therefore rises 17 words after the last search step instead of 13, which adds 128 UI to every lock.

Three changes were tried on the twin with the stored characterisations of the 2026-12-21 model runs. The lock columns cover the model bench's 1,000 starts a channel at 100 ppm of either sign. The tracking column is the model's tracking case (start at 0.37 UI, 100,000 bits, temperature ramp and supply step) at +200 and -200 ppm. The column of 16 starts gives the worst phase after lock over 16 start phases across 4 UI at alternating signs of 200 ppm, each tracked for 8,192 bits. The results are listed in the table below. Only the last three rows are adopted.

| Change | Corner | Tracking, +200 and -200 ppm | 16 starts at 200 ppm | Starts missed | Worst lock | Worst phase after lock (short, long) |
|---|---|---|---|---|---|---|
| None | tt | 0.127 UI, 0.121 UI | 0.234 UI | 0 | 1,728 UI | 0.122 UI, 0.119 UI |
| None | ss | 0.191 UI, 0.108 UI | 0.165 UI | 0 | 1,728 UI | 0.121 UI, 0.121 UI |
| None | ff | 0.113 UI, 0.128 UI | not run | 0 | 1,728 UI | 0.137 UI, 0.123 UI |
| Decimation 1 until lock, lock after 12 decisions | tt | 0.109 UI, 0.114 UI | 0.130 UI | 0 | 1,728 UI | 0.150 UI, 0.145 UI |
| Decimation 1 until lock, lock after 12 decisions | ss | 0.103 UI, 0.108 UI | 0.123 UI | 0 | 1,728 UI | 0.149 UI, 0.141 UI |
| Decimation 1 until lock, lock after 12 decisions | ff | 0.109 UI, 0.113 UI | 0.114 UI | 3 | 1,728 UI | 0.150 UI, 0.161 UI |
| Decimation 1 until the first reversal, lock 12 words after the search | tt | 0.109 UI, 0.114 UI | 0.130 UI | 5 | 1,728 UI | 0.165 UI, 0.150 UI |
| Decimation 1 until the first reversal, lock 12 words after the search | ss | 0.103 UI, 0.105 UI | 0.123 UI | 3 | 1,728 UI | 0.163 UI, 0.170 UI |
| Decimation 1 until the first reversal, lock 12 words after the search | ff | 0.115 UI, 0.113 UI | 0.114 UI | 9 | 1,728 UI | 0.168 UI, 0.172 UI |
| 6 fast words, lock after 4, 5 or 6 decisions | ss | 0.135 UI to 0.132 UI, 0.108 UI | 0.115 UI | not run | not run | not run |
| 7 fast words, lock after 4 decisions | ss | 0.126 UI, 0.100 UI | 0.110 UI | 2 | 1,824 UI | 0.167 UI, 0.173 UI |
| 8 fast words, lock after 4 decisions | tt | 0.104 UI, 0.103 UI | 0.162 UI | 0 | 1,856 UI | 0.141 UI, 0.123 UI |
| 8 fast words, lock after 4 decisions | ss | 0.120 UI, 0.108 UI | 0.121 UI | 0 | 1,856 UI | 0.140 UI, 0.150 UI |
| 8 fast words, lock after 4 decisions | ff | 0.120 UI, 0.119 UI | 0.131 UI | 0 | 1,856 UI | 0.142 UI, 0.146 UI |
| 8 fast words, lock after 5 decisions | ss | 0.104 UI, 0.108 UI | 0.121 UI | 0 | 1,920 UI | 0.140 UI, 0.150 UI |
| 8 fast words, lock after 5 decisions | ff | 0.120 UI, 0.119 UI | 0.131 UI | 0 | 1,920 UI | 0.142 UI, 0.146 UI |
| 10 fast words, lock after 3 decisions (adopted) | tt | 0.108 UI, 0.104 UI | 0.134 UI | 0 | 1,856 UI | 0.134 UI, 0.118 UI |
| 10 fast words, lock after 3 decisions (adopted) | ss | 0.096 UI, 0.108 UI | 0.114 UI | 0 | 1,856 UI | 0.134 UI, 0.143 UI |
| 10 fast words, lock after 3 decisions (adopted) | ff | 0.115 UI, 0.118 UI | 0.131 UI | 0 | 1,856 UI | 0.135 UI, 0.147 UI |

With decimation 1 up to the lock flag, the overshoot of the last fast decisions is still in the latency when the flag rises, and the starts near eye centre lock up to 0.16 UI off. Decimation 2 for at least the 6 words of latency and path before the flag takes that overshoot out, which is why the third change keeps some decisions at the register's decimation. The 7-word row shows that the result depends on the number of fast words.

Note that the change departs from item 4 of section 5 (Logic) of the fanburst architecture, where tracking runs at one decimation. It also adds 128 UI to the linear settling and lock decision of section 8 (Timing budgets), which now take 17 words (544 UI) against 260 UI there. The worst lock is 1,856 UI against the 2,000 UI limit. The worst phase after lock in the lock rows rises from 0.137 UI to 0.147 UI, on the long channel at ff.

The tracking row uses one start phase. Over 16 start phases at 200 ppm the worst phase after lock was 0.234 UI at tt before the change (start at 0.763 UI and -200 ppm) and is 0.134 UI after it.

The model bench runs with the adopted change are listed below. The stretch rows for lock within 1,000 UI are still missed.

| Run | lock_failures | lock_ui_short | lock_ui_long | Worst phase after lock (short, long) | track_phase_ui (+200, -200 ppm) |
|---|---|---|---|---|---|
| model, ss, 2026-12-21 | 0 | 1,856 UI | 1,856 UI | 0.134 UI, 0.143 UI | 0.096 UI, 0.108 UI |
| model, tt, 2026-12-21 | 0 | 1,856 UI | 1,856 UI | 0.134 UI, 0.118 UI | 0.108 UI, 0.103 UI |
| model, ff, 2026-12-21 | 0 | 1,856 UI | 1,856 UI | 0.135 UI, 0.147 UI | 0.115 UI, 0.118 UI |

The logic bench (`signoff sim signoff/fanburst.toml logic`, 2026-12-21) passes all 11 cases with the twin equal to the RTL, and its tracking_200_ppm case reaches a worst phase of +0.093 UI. The planted interpolator weight fault still fails all 11 cases.
