# Link pulse response without a settled tail

## 1. Failure

The first model bench run at the typical corner (bench model, tt,
2026-12-20) stopped in its lock runs with "the pulse response does not
settle within the record". The short channel's pulse at CTLE code 1 kept a
nearly constant tail of -3 % of the limiter's half swing out to 80 ns, and
its integral was 12.2 V UI against 21.4 V UI from the DC gains.

## 2. Cause

The pulse was taken as the front end's output less its first sample. The
FFT convolution wraps a small precursor of the response to the start of the
record, so that first sample was not the settled level, and the difference
stayed on as a false tail. Because the LA's small-signal gain is large, a
tail of 0.04 % of the pulse peak still shifts the linear signal by tenths
of the limiter's swing when the bits are summed.

## 3. Fix

The settled level is now the driver's level times the DC gains of CTLE and
LA. The tail then falls below 1e-3 of the peak by about 20 ns, and the
record is cut at 160 UI after the bit. Against a 600 UI record, the cut
moves the signal near the threshold by at most 5.5 % of the half swing on
the short channel and 1 % on the long one, over PRBS7 and over a 1010
preamble followed by PRBS7.
