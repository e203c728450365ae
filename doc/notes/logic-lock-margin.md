# Lock declared away from eye centre

## 1. Failure

In the model bench (`signoff sim signoff/fanburst.toml model --corner ff`, 2026-12-20) every start locked within 1,568 UI, but 12 of the 2,000 starts were judged more than 0.15 UI from eye centre after lock (11 on the short channel up to 0.187 UI, 1 on the long channel at 0.150 UI). The tt run of the same day had one such start on the long channel at 0.154 UI. The twin on the ff characterisations of that run gives the same 12 starts. The tt and ss runs of 2026-12-21, made before the change, had no failing start, with worst phases of 0.145 UI and 0.141 UI.

## 2. Cause

The failing starts fall in two groups.

In the first group (6 starts, all on the short channel) the data samplers start within 0.035 UI of the crossing. The eye is 0.95 UI wide at CTLE code 5, so the data words still show 12 to 28 transitions a word against 31 or 32 in the edge words. That is enough to pass detect_min, so the sequencer started the search without the 16-code move. The first vote of a single word near the crossing has no reliable sign, and the search reaches only 15 codes. At ff the interpolator's code step runs from 2.43 ps to 3.84 ps (3.125 ps nominal), and the small steps lie in codes 16 to 31 of each quadrant, so 15 codes below code 0 cover only about 0.39 UI. Drift at 100 ppm adds about 0.1 UI over the four steps. The search therefore ended 0.24 to 0.27 UI from centre, and the lock flag rose after 4 decisions while tracking was still pulling in.

In the second group (5 short, 1 long) the search ends within 0.03 UI of centre. The first tracking decisions use votes of the code before the last step, which are still in the 6 words of latency and path. They carry c two codes past the lock point at 0.038 UI a code, and the integral term grows with them. The flag rose after 4 decisions near the peak of that overshoot, and the worst phase after lock was 0.150 to 0.153 UI.

## 3. Fix

The sequencer and the twin change together in three places.

1. Detection moves c by 16 codes once when the edge words show more transitions than the data words over two words (and at least detect_min), even if the data words alone pass detect_min. The data samplers are then nearer the crossing than the edge samplers, so the move leaves them within a quarter UI of centre.
2. Each search step votes on the sum of its last two words (SEARCH_VOTES). With settle at 7 both words were sampled after the step, because the latency and path take 6 words. The first step waits one word more for its second vote. With the other two changes alone, a few starts near eye centre still ended 0.2 UI off, because one word with the wrong sign set the first step of 8 codes.
3. The reset value of lock_words is 6 decisions instead of 4. Tracking still starts at the last search step without a wait, and the two extra decisions outlast the overshoot that the votes in flight cause.

Note that the first change departs from item 2 of section 5 (Logic) of the fanburst architecture, where the move is made only when the data do not toggle. The second and third add 160 UI to the 260 UI of linear settling and lock decision in section 8 (Timing budgets). Both need their own review.

The table below gives the changes tried with the twin on the stored characterisations (ff of 2026-12-20, tt and ss of 2026-12-21), over the model bench's 1,000 starts a channel at 100 ppm. The tracking column is the model's tracking case on the long channel at 200 ppm with the temperature ramp and supply step. Only the rows marked adopted are kept.

| Change | Corner | Starts missed | Worst phase after lock | Worst lock | Tracking at 200 ppm |
|---|---|---|---|---|---|
| None | ff | 12 | 0.187 UI | 1,568 UI | 0.121 UI |
| Wait out the latency after the last step | ff | 14 | 0.209 UI | 1,792 UI | not run |
| Wait, move on 8 more edge transitions, lock after a reversal | ff | 0 | 0.148 UI | 2,880 UI | not run |
| Wait, move, two-word votes, 4 decisions | ff | 0 | 0.149 UI | 1,824 UI | not run |
| Wait, move, two-word votes, 6 decisions | ff | 0 | 0.127 UI | 1,952 UI | 0.168 UI |
| Wait, move, two-word votes, 6 decisions | tt | 0 | 0.129 UI | 1,952 UI | 0.183 UI |
| Move, single-word votes, 6 decisions | ff, tt | 0 | 0.143 UI | 1,696 UI | not run |
| Move, two-word votes, 6 decisions (adopted) | ff | 0 | 0.131 UI | 1,728 UI | 0.124 UI |
| Move, two-word votes, 6 decisions (adopted) | tt | 0 | 0.129 UI | 1,728 UI | 0.138 UI |
| Move, two-word votes, 6 decisions (adopted) | ss | 0 | 0.132 UI | 1,728 UI | not run |

The wait after the last step removes the overshoot, but at 200 ppm the phase drifts about 0.045 UI during it with no correction, and the tracking case then reaches 0.17 to 0.18 UI after lock. A lock flag that waits for a reversal keeps the phase within the limit, but the reversal comes only after the latency has passed the lock point, and 456 of the 1,000 short-channel starts then lock after 2,000 UI.

The model bench runs with the adopted change are listed below. The stretch rows for lock within 1,000 UI are still missed.

| Run | lock_failures | lock_ui_short | lock_ui_long | Worst phase after lock (short, long) | track_phase_ui |
|---|---|---|---|---|---|
| model, ff, 2026-12-21 | 0 | 1,728 UI | 1,728 UI | 0.127 UI, 0.122 UI | 0.135 UI |
| model, tt, 2026-12-21 | 0 | 1,728 UI | 1,728 UI | 0.124 UI, 0.120 UI | 0.129 UI |
| model, ss, 2026-12-21 | 0 | 1,728 UI | 1,728 UI | 0.126 UI, 0.132 UI | 0.116 UI |

The logic bench (`signoff sim signoff/fanburst.toml logic`, 2026-12-21) passes all 11 cases with the twin equal to the RTL, and its shared vectors now include words in which the data toggle less often than the edges. The planted interpolator weight fault still fails all 11 cases.

The search reach depends on the interpolator's step spread. The timing budget allows 0.01 UI for it, and the ff table gives steps 12 to 22 % below nominal over codes 16 to 31 of every quadrant.

The lock count has since changed again, to 10 fast words and 3 decisions (note "Acquisition at 200 ppm").
