# First search step taken on the wrong CTLE code

## 1. Failure

In lock runs on the typical corner's characterisation from the model bench
(tt, 2026-12-20), 8 of 100 starts on the long channel failed: two timed out
and six were declared locked 0.15 to 0.26 UI from eye centre. In each, the
first binary-search step of 8 codes went the wrong way, although the votes
at the starting code pointed the other way.

## 2. Cause

The model asserted the burst-start input on the cycle at which the logic
first saw a word of the burst. The words before it had been sampled with the
reset CTLE code 0, whose eye is closed on the long channel, and the
sequencer's first vote and its transition count came from those words. A
start could also see the data samplers in a closed eye and step c by 16
codes, then time out.

## 3. Fix

Burst-start is asserted one word clock before the burst's first bit reaches
the samplers, so that the channel's CTLE code is in force for the whole
burst, as the line card schedules bursts ahead. With this, the same 100
starts on each channel locked with no failure.
