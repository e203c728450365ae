# deser: word latches loaded twice in one word at ss

## 1. Failure

In the ss lane of 2026-12-20, q0 of the D2 deserialiser changed at 14.53 ns and again at 15.31 ns, one 1.25 GHz period later, after the word clock rose at 13.57 ns. The stream read 2 errors in 18 bits at ss.

The deser bench at ss (2026-12-20, the cell as it was, with internal nodes probed) shows the same fault starting on the cell's own bench. The word enable en fell 0.75 ns after the rising edge of ck at the pin, while the next low phase of the local clock, in which the word latches were open, began 0.65 ns after that edge. So en still stood high for about 100 ps of a phase in which it must be low, and only the slow rise of the latch clock lck kept that from a second load.

## 2. Cause

The latches were open while ck was low and en was high, and en (wa and not wb) came from flops on the rising edge of ck. So en had to settle within half a period of ck. At ss the delays below added up to 750 ps from the ck pin against 652 ps available.

| Step | Delay at ss |
|---|---|
| ck pin to the local clock ckd, through the 6 kohm pin filter | 352 ps |
| ckd to wb, pass-gate flop | 159 ps |
| wb to en, pass-gate AND and two inverters | 239 ps |

A heavier clock net, as in the lane, slows every step and lets lck open for a second time, so the latches load the next shift as well.

## 3. Fix

The word register is now four flops on the rising edge of ck, each with a mux that takes the shift register bit while en is high and its own output otherwise. The register loads on the edge that ends the en period, so en has a whole period of ck to settle, and the load no longer depends on any delay race. In the same bench at ss, en settles 0.39 ns before that edge and holds 0.38 ns after it, and the bench counts exactly one load in every word at both ends of the temperature range.

The wclk output flop now drives its output buffer with a 0.5/1 um inverter instead of a 0.15/0.3 um one. The word clock then rises about 0.14 ns earlier in the ck period, and it reaches the deser wa flops 0.32 ns ahead of their clock edge at ss.

Faster flops were tried first, with 0.3/0.5 um pass gates, 0.3/0.6 um inverters and small clocked keepers. In the stress bench's stream fixture at ff and -5 C (scratch run, 2026-12-20) their storage nodes and inverter outputs overshot the rails by up to 0.10 V, and 1.359 V stood across xwclk.xmjban against 1.32 V. Fixed 1 fF and 2 fF loads on the storage nodes and unclocked long-channel keepers left 1.321 to 1.354 V. The cell therefore keeps its slow pass-gate flops for the word register as well. The fix above gives every path between them a whole ck period, which their delays at ss fill to about half.
