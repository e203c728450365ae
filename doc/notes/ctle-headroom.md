# CTLE headroom under full steering

## 1. Failure

The CTLE also failed away from any code change. In the first 1.2 ns of the
stress bench's front fixture, at code 0 with 400 mVppd at the pads, scratch
runs gave 0.449 V base-collector bias at tt, 0.572 V at ss and 0.503 V at
ff, and up to 1.44 V on the stage 2 switch. At code 7 the input edges alone gave
0.50 V base-collector bias and 1.62 V collector-emitter in stage 2.

## 2. Cause

At code 0 the emitters are shorted through the switches, so an unattenuated
400 mVppd input steers the whole 4 mA of stage 1 into one 150 ohm load. The
low collector fell to 1.45 V against a 1.85 V base, and the high collector
raised stage 2's emitters to 1.36 V. At code 7 the boost lets the input
edges through at full amplitude, and stage 2 steers fully on every edge.
Once a stage steers fully, its swing is set by tail current and load alone,
and the corners move every level by vcc (5%) and rppd (10%). The following
conditions must hold together:

- stage 1's low collector within 0.4 V of a 1.85 V input at ss,
- stage 2's emitters below 1.32 V at ff, for the switch gate at 0 V,
- stage 2's low collector within 0.4 V of stage 1's high collector,
- stage 2's off side within 1.6 V while its base sits at stage 1's low level.

The first two leave stage 1 a fully steered swing of about 0.27 V, and the
last two limit the sum of both swings to about 1 V.

## 3. Fix

Stage 1 runs at 1 mA per side (Nx=1) with 125 ohm loads under a 255 ohm
common-mode resistor, which gives a 0.25 V fully steered swing. Stage 2 keeps 2 mA per side with
160 ohm loads under 20 ohm. The tails are thick-oxide nMOS, because their
drains follow stage 2's emitters. XRB rose to 200 ohm and XRF2 fell to
330 ohm to share the boost between the stages again, which keeps every step
below 3.9 dB. The DC gain at tt fell from 15.6 dB to 8.9 dB at code 0 and
from -7.7 dB to -12.0 dB at code 7, and the CTLE power fell from 20.6 mW to
14.6 mW (ctle bench at tt).

The lane's eye at the CTLE output at ss has not been run with this cell, and
the lower gain reduces it.
