# Starts declared locked away from eye centre

## 1. Failure

In the model bench (bench model, 2026-12-20) every start locked within
1,568 UI, but some were declared locked more than 0.15 UI from eye centre:

| Corner | Short channel | Long channel | Largest data phase after lock |
|---|---|---|---|
| tt | 0 of 1,000 | 1 of 1,000 | 0.154 UI (long) |
| ss | 0 of 1,000 | 0 of 1,000 | 0.145 UI (short) |
| ff | 11 of 1,000 | 1 of 1,000 | 0.187 UI (short) |

## 2. Cause

Traces of the failing starts on the same characterisations show two cases.

In the first, the data samplers start within a few hundredths of a UI of
the crossing, so the edge samplers sit in the open eye and the first vote
has no sign to find. When the first step of 8 codes goes the wrong way,
the remaining steps of 4, 2 and 1 codes cannot cover the 11 codes left, the
search ends about 0.2 UI from eye centre, and the lock flag rises while
tracking is still pulling the phase in. This is most of the ff failures on
the short channel, whose eye is the widest (0.95 UI at CTLE code 5).

In the second, the search ends within a code of eye centre, and the
tracking loop then runs three to four codes past it. Its first decisions
use votes of words sampled before the last search steps, and the integral
term grows with each of them.

## 3. Fix

None is made in the model. Both cases lie in the logic. A search that
covers the whole UI (for example with a first step of 16 codes) would
remove the first, and a lock flag that waits for the tracking loop to
settle would remove the second.
