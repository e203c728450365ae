# Decimation of 1

## 1. Failure

With the decimation register at 1, the twin on the saved characterisations of the CI run of commit 2146cca (200 starts a channel at 100 ppm, 17 mV of offset, code_delay_s of 2.05, 2.3 and 1.95 ns at tt, ss and ff) ends 36 to 71 starts a channel more than 0.15 UI from eye centre after lock, with a worst phase of 0.176 to 0.219 UI. The twin of the logic before the retiming bank's word was modelled gives 0.174 and 0.177 UI (29 starts a channel) at tt on the same inputs, so the failure is not new.

## 2. Cause

At a decimation of 1 the loop takes its half-code step and its integral gain every word, against the same 6 to 7 words of loop delay, so its proportional and integral corrections per UI are twice those at a decimation of 2. The traces of the failing starts were not examined further.

## 3. Fix

None in the loop. The register block must refuse a decimation of 1, as it must refuse 3 and 4 for lock time (note "Lock time with the retiming bank's word").
