# Divider and demux bench convergence

## 1. Failure

The divider bench with its eight demux loads stopped before any figure was
made. Its operating point reported that dynamic gmin stepping failed, which
the deck runner then treated as an error, although true gmin stepping
converged. The runner now accepts such a recovered stage. Later runs stopped in transient with a timestep too small in an
npn13G2, at ff during the supply ramp and at ss in the bench's own clock
followers.

## 2. Cause

At full supply the deck holds about 45 bistable latches, each with a
balanced solution that the first Newton iteration lands near. Nodesets on
every latch output made it worse. The transient stops came from the HBT
model near fast edges, under both integration methods and with self-heating
on or off. They were worst where an ideal source with sharp corners drove
bases through a low impedance. One failing divider deck completed with ideal
resistors in place of the latch loads, so the rppd model plays a part as
well.

## 3. Fix

Both benches ramp vcc and vdd from zero in 1 ns, so the operating point is
found with the supplies off, and run under Gear integration with a 10 ps
step. Gear and a 1 ps trapezoidal run agree within 1 ps on the demux capture
distances. The bench clocks reach the cells through a follower stand-in
without self-heating, driven through 200 ohm in the divider bench and 800 ohm
in the demux bench. A 25 ps square clock fed straight into the clock pins
through 50 ohm was tried as well, and most demux bench runs then stopped. A
run that still stops is repeated with the trapezoidal rule at reltol = 1e-4
and a 5 ps step, then under Gear at reltol = 1e-4 and a 2 ps step, and the
bench prints the count as retries.
