# Divider retimer delay

## 1. Failure

In the first cut the retimer latches ran at 350 uA into 790 ohm, like the
divide-by-two. The divider bench at the typical corner gave 51 ps from the ca
edge to the ob crossing but only 31 ps from the cb edge to the oc crossing,
so the group B demuxes were clocked 180 ps after group A instead of 200 ps.
With a sampler clock-to-output delay of about 11 ps and the demux setup time
of 15 ps, group B kept 105 ps on the early side and 132 ps on the late side,
against at least 100 ps on each. The early side had 5 ps to spare.

## 2. Cause

The divide-by-two slave drives the c2c input, both follower bases and two
latch inputs, while the retimer slave drives one follower. Its output settles
about 20 ps sooner.

## 3. Fix

Both retimer latches run at 150 uA into 1.87 kohm, which keeps the swing near
290 mV and slows the retimer slave's output node. The divider bench then gives
45 ps to ob and 51 ps to oc at typical with the c2c cell on oa (signoff sim
signoff/fanburst.toml divider --corner tt). The divider also draws 0.5 mW less.
