# PI: retiming bank slices for the retuned pin filters

## 1. Failure

The retiming bank sizes each slice to the interpolator pin filter it drives, so that every pin sees the same ratio of driver to filter resistance and the seven bits reach their switches together. When the interpolator's decode was retuned to the drawn wiring (note PI: code decode retuned to the drawn wiring), the pin filter resistors of w0, w1 and the xor inputs doubled in width, and the bank was left as it was. The driver-to-filter ratio then stood near 0.21 for w0, w1 and s0 against 0.10 for w2 to w4, about 25 ps of bit skew at a carry. The retimed transient showed a bank output spread of 14.1 ps at tt and 21.5 ps at ss on the retuned cell (note PI: code decode retuned to the drawn wiring, section 4).

## 2. Fix

A unit slice drives one 0.5 um wide rppd of the interpolator's pin filters. The slices now hold the copies listed below, and the bank's own input filter on each code pin scales with its slice.

| Bit | Interpolator pin filters driven | Copies before | Copies now |
|---|---|---|---|
| w0 | 1 um | 1 | 2 |
| w1 | 2 um | 2 | 4 |
| w2 | 2 um | 4 | 4 |
| w3 | 4 um | 8 | 8 |
| w4 | 8 um | 16 | 16 |
| s0 | 1 um (xor) | 1 | 2 |
| s1 | 8 um (Q sign) and 1 um (xor) | 17 | 18 |

The local clock buffer now drives 54 unit slices in place of 49, about 44 fF of gates a phase, and is unchanged.

## 3. Results

The pi_skew bench gave the figures below on the reduced extraction of the present layout (signoff sim signoff/fanburst.toml pi_skew, one corner a run, no mismatch samples, 2026-12-21). The figures before the fix at tt and ss come from the note PI: code decode retuned to the drawn wiring, and the displacement at ff from the pi bench run at ff outside CI on commit b87c046. No bank spread at ff was recorded before the fix.

| Figure | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| retime_skew_ps | 14.1 | 5.88 | 21.5 | 5.70 | | 2.94 |
| skew_codes | 2.63 | 2.59 | 2.29 | 2.31 | 3.71 | 3.73 |

The bank's outputs now cross within 6 ps of each other. The edge displacement hardly moves, because it is set by the kick of the decode's full-swing nets on the buses at a carry, which the bank's timing does not reach (the design review, D1).

The stress bench at ff (signoff sim signoff/fanburst.toml stress --corner ff, both temperature ends, 2026-12-21) ran the bank in its stream fixture, and the same bench ran once more on a copy of the tree with the bank before the fix. The table below gives the largest voltage across any device of the bank, read from each run's saved waveforms. The power sequence at -5 C stopped at its 5 ns step with the new bank and was repeated by the bench at 2.5 ns, so the old bank's deck was also run by hand at 2.5 ns.

| Run at ff | Bank before | Bank now |
|---|---|---|
| stream steady, -5 C | 1.301 V | 1.301 V |
| stream steady, 105 C | 1.296 V | 1.296 V |
| stream power, 105 C | 1.290 V | 1.290 V |
| stream power, -5 C, 5 ns step | 1.261 V | stopped |
| stream power, -5 C, 2.5 ns step | 1.310 V (xret.xmck4n) | 1.310 V (xret.xmck4n) |

The bank stays under the 1.32 V limit, and the new slices move no peak by more than 1 mV. The 2.5 ns peak is the step dependence of the power-up runs that the stress bench already carries, not an effect of the slices. The stress rows at ff were 1.318 V (stress_lv, in the CTLE at 105 C), 1.438 V and 0.395 V, as before the change.
