# Demux capture sweep

## 1. Failure

The first capture-window search of the demux bench moved the data up to
300 ps late without a single error and then stopped with no window edge
found.

## 2. Cause

Every run was aligned by the PRBS comparison, which tries all lags and keeps
the best. A data shift past the capture point makes the demux take the
previous bit, and the comparison absorbed that whole-bit slip as a new lag.

## 3. Fix

The lag found at the centred phase is held for every shifted run, so a slip
counts as errors (capture.errors_at_lag, tested in tests/test_capture.py).
