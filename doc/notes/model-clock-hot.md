# Clock-path run at the fast corner and 105 C

## 1. Failure

The model bench at the fast corner (bench model, ff, 2026-12-20) stopped in
the clock-path drift run at the hot end of the temperature range:
"timestep too small" at 1.36 ns in the interpolator's input pair
(xpia.xqa2), after the HBT model's temperature limit had received NaN. All
three shunt settings failed the same way.

## 2. Cause

At ff the run sits at 2.625 V, and at 105 C the HBTs' self-heating makes
the trapezoidal integration lose its step just after the supply ramp. The
same deck ran with the gear method in 7 CPU seconds.

## 3. Fix

The drift runs try gear after the three shunt settings. The other
characterisation runs are unchanged.
