# Sampler output swing at ff

## 1. Failure

With the long-channel bias diode the tails fell to 1.03 mA, and the
slave's output swing at ff came out at 245 mV, under the 250 mV floor of
the CML data level.

## 2. Cause

The 235 ohm loads had been sized for the 1.08 mA of the first mirror, and
rppd is 10% low at bcs.

## 3. Fix

The loads are 255 ohm (w = 2u, l = 1.7u). The swing is now 258 mV at ff,
276 mV at tt and 292 mV at ss, and the largest base-collector forward bias
is 0.34 V (the master input pair at ss), under the 0.4 V limit.
