# CTLE flat code at the fast corner

## 1. Failure

With a 120 ohm stage 2 load and emitter capacitors of 260 fF and 220 fF, the
ctle bench gave a code 0 boost of +0.06 dB at ff, against a limit of at most
0 dB. The highest code gave 14.4 dB there, and codes 3 and 7 stepped by less
than 1 dB.

## 2. Cause

Code 0 still has about 17 ohm of switch resistance per emitter, so stage 1
and stage 2 each peak slightly. At ff the HBTs are faster and the kit
capacitances 10% lower, so the output poles no longer cancel that peaking
at 5 GHz.

## 3. Fix

The stage 2 load rose to 180 ohm, and XCX2 (about 25 fF) across the outputs
adds to the LA input capacitance at the outputs. The emitter capacitors grew to
390 fF and 340 fF to restore the high codes. The ctle bench then gives
-1.23 dB at code 0 and 17.5 dB at code 7 at ff, with eight distinct codes
and steps of at most 3.6 dB at every corner. The extra load also lifts the
DC gain of code 7 from -11 dB to -8 dB.
