# Channel common mode

## 1. Hazard

A wave model with matched ports (S11 = S22 = 0) and S21 below one at DC is an
attenuator, not a wire. With the far-end driver and the receiver's centre tap
both at 1.75 V, such a model would pull the common mode at the pads down by
about 2 % and draw current out of VCM, which the bias cell is not meant to
source. This was worked out by hand before the generator was written, and the
S11 = 0 form was never simulated.

## 2. Fix

The line's DC resistance (about 4.5 ohm per side on the long channel) is a
real series resistor at each input, and the vector fit covers S21 divided by
that resistor's own transmission, so the fitted filter has a DC gain of one.
In the pulse test of the generated channels, with 1.75 V at both ends, the
output common mode stays within 0.3 mV of 1.75 V
(`python3 -m pytest -q tests/test_channel.py`).
