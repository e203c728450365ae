# Demux input stage level

## 1. Failure

The first demux_in netlist tied the emitters of its two input pairs straight
to their nMOS tails. With the data inputs high at vcc, the tail drains would
have sat one VBE below vcc, about 1.65 V at typical and 1.78 V at ff, above
the 1.32 V that sg13_lv can take. This was found on reading the netlist,
before it was simulated.

## 2. Cause

In the demux the clock pair sits between the data pair and the tail and
drops a second VBE. The stripped copy had lost that level shift.

## 3. Fix

Each input pair of demux_in keeps its clock transistor, diode-connected so it
is always on. The tails then sit near 0.8 V as in the demux, and the input
load is that of a tracking latch on both pairs at once, which slightly
overstates the load of a demux, where one input pair tracks at a time.
