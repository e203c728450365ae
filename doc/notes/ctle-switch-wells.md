# CTLE switch wells with vdd absent

## 1. Failure

In the power sequence of the stress bench, vcc is ramped while vdd is held
at 0 V. The run of 2026-12-20 at tt gave 0.720 V base-collector forward bias
on XQ1 at 1006 ns, and a scratch run at ss gave 0.848 V with 1.885 V
collector-emitter on XQ4.

## 2. Cause

The degeneration switches had their n-wells on vdd. With vdd at 0 V, every
emitter node near 0.9 V forward-biased the p+ junctions into the wells. The
diode current added to the tails, so the collectors dropped far below the
bases.

## 3. Fix

Each switch now sits in its own n-well tied to one of its emitter nodes (XMA
to e1p, XMBB to e1n, XMC to e2p), so vdd no longer reaches the cell. The
well capacitance is estimated at 40 fF and added to the emitter wire loads.
In the power sequence the largest CTLE base-collector bias is then 0.287 V
(XQ1 at ss, scratch front fixture). Note that this departs from the
architecture, which places the wells at VDD.

The single c2 switch on e2p was later split into two halves with their
wells on opposite emitters, because the one-sided well made the stage
asymmetric (see the note on the CTLE slicing level and edge skew).
