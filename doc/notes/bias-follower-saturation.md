# Bias VCM follower saturation

## 1. Failure

In the first stress run of the bias fixture at the typical corner, the
follower QL showed a base-collector forward bias of 0.43 V with vcm idle,
above the 0.4 V limit. The sense device QS came within 0.05 V of the same
limit at the full 2.9 mA sink, so the window left no room for the other
corners.

## 2. Cause

QL has its collector on vcm and its base on sense, while QS has them the other
way round. Both stay out of saturation only while sense sits within 0.4 V of
vcm. Sense follows the sink's source-gate voltage, which spread over 0.45 V
between 0.3 and 2.9 mA with the 400 um sink, and the 0.35 V level shift in RS
placed the window off centre.

## 3. Fix

The sink is 1600 um wide with its well at vcc, which narrows the spread to
about 0.25 V and raises it by the body effect. RS drops about 0.2 V. Sense
then lies between 0.27 V below and 0.15 V above vcm over the load at every
corner (operating points of the bias bench deck, sinking 0 and 2.6 mA).
