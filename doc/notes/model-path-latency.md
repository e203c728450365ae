# Deserialiser path counted one word too long

## 1. Failure

With the burst start fixed, 1,000 starts a channel on the typical corner's
characterisation (model bench, tt, 2026-12-20) gave 5 failures on each
channel, all declared locked at 0.150 to 0.172 UI from eye centre, and the
tracking run read 0.148 UI at 200 ppm. The traces showed the loop running
three to four codes past eye centre after the binary search.

## 2. Cause

The link model held each sampled word for two calls before the logic saw
it, and the loop step after each call already stands for the word-clock
edge that ends the word. A word sampled between two edges is loaded by the
deserialisers about 1 ns after the second edge and captured at the third,
so one call is right. The extra word lengthened the loop's latency to
seven words, and the search's settle time of six words then voted on stale
words.

## 3. Fix

The path is one word (PATH_WORDS = 1). A search step must then wait at
least six words, the logic's five and the path's one, and the bench prints
that figure (settle_needed_words) beside the reset value of the logic's
settle register (settle_words). The same runs then gave 2 failures a
channel at 0.150 to 0.157 UI and 0.114 UI in tracking.
