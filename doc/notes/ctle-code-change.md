# CTLE code change with fast edges

## 1. Failure

The stress bench steps the CTLE code from 0 to 7 and back every 1.2 ns with
20 ps edges. With the code pins wired straight to the switch gates, the run
of 2026-12-20 at tt (signoff sim signoff/fanburst.toml stress --corner tt)
gave 1.612 V across the stage 2 tail XMT4 at 1.26 ns, 1.991 V
collector-emitter on XQ3 at 2.42 ns and 0.785 V base-collector forward bias
on XQ1 at 2.45 ns. A scratch run at ff gave 2.138 V and 1.781 V.

## 2. Cause

Each 200 um switch couples about 0.3 pF of gate capacitance into the
emitter nodes. A rising code edge lifted stage 2's emitters to 1.6 V, which
cut both pairs off and left the tails holding the nodes. A falling edge
pulled them down to 0.23 V, so the HBTs conducted hard, the collectors fell
below their bases and the off side saw nearly 2 V.

## 3. Fix

An 8 kohm rppd (XRG0 to XRG2) is placed in series with each gate. With the
gate capacitance it slows the edge so that the injected current stays well
below the tail current, and a new code settles to 90% in about 4 ns at ff.
The code changes between bursts, so the delay costs nothing in operation.
Faster filters were tried in scratch front fixtures: 2 kohm gave 0.48 V
base-collector bias at ff and 4 kohm 0.43 V.

Note that the stress bench steps the code faster than the gates settle, so
it never reaches a settled code 7. The front fixture was therefore also run
in scratch with the code held at 0 and at 7, and with a step every 12 ns, at
tt, ss and ff. The worst figures were 0.36 V base-collector bias (XQ1, ss)
and 1.465 V collector-emitter (XQ4, ff), both on the change from a settled
code 7 to code 0.
