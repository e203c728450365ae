# CTLE input level at the pads

## 1. Finding

The stress bench's front fixture showed a pad at 1.65 V while vcm was driven
at 1.75 V, which raised the question of base current through the 50 ohm
termination.

## 2. Cause

The 1.65 V is the low level of the 400 mVppd data, not a common-mode shift.
The power-sequence fixture holds the data pattern at one level, so padp sits
at 1.85 V and padn at 1.65 V throughout. In the steady fixture the mean of
padp and padn over code 0 is 1.7499 V, and both pads rise and fall between
1.650 V and 1.850 V (scratch front fixture at tt).

## 3. Result

Stage 1 draws about 1 mA per side, so its base current is a few microamperes,
and through 25 ohm (the termination in parallel with the driver) it lowers
the pad common mode by well under 1 mV. No change is needed.
