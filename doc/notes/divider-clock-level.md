# Divider clock level

## 1. Failure

The stress bench gave a base-collector forward bias of 0.435 V at ff on
xdivider.xq2f, the clock transistor of the divide-by-two slave, against the
limit of 0.4 V (signoff sim signoff/fanburst.toml stress --corner ff,
2026-12-20). The peak came in the power sequence at 4.55 us, while vcc was
ramping. A scratch run of pi_e0 with its real loads at ff (two clkrx, the
interpolator, two samplers, the divider, eight demuxes and a c2c, all on one
vcc) then gave 0.591 V on xdivider.xq4e and on the E2 sampler's slave clock
transistor at 2.43 us, near the end of the vcc ramp-down.

## 2. Cause

The clock pins sit one VBE below the data level, which is where the latch
emitter nodes sit, so a clock transistor that is on has almost no
base-collector margin. Any lag between the clock source and the latch nodes
while vcc moves forward-biases it. The old bench scaled its clock source
with vcc, which lifts the clock above the latch nodes at part supply. With
the real interpolator the lag is worse at ramp-down: its follower tails are
biased from the vcs line, which collapses with vcc, so the outputs are left
floating near 0.5 V while the latch emitter nodes fall to zero.

## 3. Fix

Each divider clock pin now reaches its two clock bases through 4 kohm of
rppd bypassed by 150 fF of cap_cmim, with 26 kohm from the base node to
vss. The bases sit about 0.2 V below the interpolator's output in steady
state, and the shunt drains the pin in a few nanoseconds when the
interpolator's followers switch off. The tails of the clock pairs move down
by the same 0.2 V, which leaves the sg13_lv tails about 0.3 V of drain
voltage at 2.375 V and -5 C. Each pin draws about 50 uA from the
interpolator.

The table gives the divider's figures after the change. The stress figures
come from the stress bench with real loads (signoff sim
signoff/fanburst.toml stress --corner ff, 2026-12-20), where the divider is
driven by pi_e0.

| Figure | -5 C | 105 C |
|---|---|---|
| Largest base-collector forward bias, divider, steady (a hold transistor) | 0.278 V | 0.287 V |
| Largest base-collector forward bias, divider, power sequence | 0.107 V | 0.011 V |
| Largest collector-emitter voltage, divider (xq4e, first clock edge) | 1.429 V | 1.420 V |
| Largest voltage across an sg13_lv device, divider | 0.702 V | 0.887 V |

The divider bench at tt stays error-free, with 45.1 ps from ca to ob and
50.5 ps from cb to oc against 45.2 ps and 50.6 ps before the change (signoff
sim signoff/fanburst.toml divider --corner tt, 2026-12-20). The other three
interpolators must see the same network in their dummy divider clock inputs,
shunt included, or their outputs float at power-down as pi_e0's did.
