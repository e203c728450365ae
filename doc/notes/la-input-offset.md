# LA input offset

## 1. Failure

The LA's input offset, taken by a slow differential sweep on each of the
laff bench's ten mismatch samples, had a spread of 4.3, 5.7 and 3.6 mV (one
sigma at tt, ss and ff) with Nx=4 input pairs. A first fix that built each
stage A device from four Nx=1 instances and each stage B device from two
Nx=2 instances still gave 4.2 mV at tt, and the laff_offset_3sigma row read
14.6 mV against 10 mV (laff bench, tt, 2026-12-20).

## 2. Cause

The kit's npn13G2 mismatch model draws one area factor per instance (10%
one sigma), whatever its Nx, so a larger Nx does not average the mismatch
down. Only separate instances do. A regression of the ten offsets against
the drawn areas gave an offset of about 1.44 VT ln(A1/A2) from the area
ratio of the stage A sides, 0.53 VT ln(B1/B2) from stage B and 0.08
VT ln(C1/C2) from stage C. Stage B's share was therefore too large to leave
at two instances a side, and a 2.7 sigma draw in stage A gave the worst
sample. The load resistors add little, because rppd matches to 0.64% at the
stage A size.

## 3. Fix

Each stage A device is now eight Nx=1 instances and each stage B device
four. The total emitter area of stage B is unchanged, and that of stage A is
doubled, which loads the CTLE and the stage A collectors with the extra
substrate capacitance of the instances. The LA input also carries 10 fF per
side for the wiring to the sixteen input instances.

The following table gives the results (laff bench with its ten samples and
ctle bench, 2026-12-21). The offset row takes the worse of the two
temperature ends for each sample, and its figure is the mean's magnitude
plus three sigma.

| Corner | Offset sigma, corner / other end | laff_offset_3sigma | LA gain | LA bandwidth | ctle_boost_high |
|---|---|---|---|---|---|
| tt | 2.15 mV / none | 6.85 mV | 29.0 dB | 10.6 GHz | 15.52 dB |
| ss | 2.76 mV (105 C) / 2.05 mV (-5 C) | 8.90 mV | 25.0 dB | 8.55 GHz | 14.47 dB |
| ff | 1.84 mV (-5 C) / 2.58 mV (105 C) | 8.30 mV | 31.2 dB | 13.2 GHz | 15.78 dB |

Before the change the LA gave 26.9 dB and 11.7 GHz at tt, and the CTLE's
largest boost was 16.94, 16.00 and 16.98 dB at tt, ss and ff. The margin
left on ctle_boost_high at ss is 0.47 dB, so the LA input cannot grow
further. The lane's eye at the CTLE output has not been run with the new
LA.
