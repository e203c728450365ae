# Channel skin-loss corner

## 1. Failure

The first sizing of the laminate put the long channel near 12.8 dB at 5 GHz
for a 440 mm trace, where about 35 dB/m was intended. The conductor loss came
out at half its aimed value.

## 2. Cause

The series impedance is R_DC sqrt(1 + j f / f_c), whose real part at high
frequency is R_DC sqrt(f / (2 f_c)). The corner had been set from the real
part at 5 GHz as if the factor of two sat outside the square root, which put
f_c four times too high.

## 3. Fix

The corner is f_c = 5 GHz (R_DC / R_5GHz)^2 / 2, so the real part of the
series impedance at 5 GHz is the 280 ohm/m given for the pair. The long line
then meets 16.0 dB at 442 mm with a T line delay of 2.93 ns
(`python3 -m fanburst.channel`).
