# laff bench CPU time

## 1. Failure

In the review's full sign-off run the laff bench took 2,078 CPU seconds
over its 33 runs (63 s a run), about a third of the whole run's budget for
one block bench.

## 2. Cause

Nearly all of a run is the 139-bit PRBS7 transient of the LA, eight
samplers and eight demux_in loads. Its time step is capped at 4 ps, and the
eight PULSE clock sources added 32 corners per 400 ps period. Each corner is
a breakpoint after which ngspice restarts with a small step, so the PRBS
run took 5,872 time points where the cap alone allows 3,475. Larger caps
were tried in scratch copies of the deck: 5, 6 and 8 ps all stopped with a
timestep too small in the diode-connected clock transistor of a demux_in
load, with the clocks smooth or not. A run that stalls is repeated at a
finer step, which doubled its cost at ss.

## 3. Fix

The clocks are now smooth sources (the tanh of a sine) with the same 16 ps
10 to 90% edge, so they set no breakpoints. The PRBS run then takes 3,915
time points, and the LA output and sampler outputs stay within 2.5 mV and
15 mV of the PULSE clocks' run (scratch runs at tt). Dropping the demux_in
loads of the four edge samplers would save only 3%, so they stay.

With sixteen Nx=1 input instances in the LA, the 4 ps step also stalled in
the LA's input devices in most ss and ff runs, late in the run. An
estimate of 10 fF per side for the wiring to those instances cured the
stalled decks that were tried, and the LA cell now carries it. A stalled
run is repeated at 3 ps before 2 ps. At ss the 1010 run at 105 C still
stalls at 4 ps every time, and about half the PRBS runs do.

The CPU time of a run depends on the load on the machine, so the
following table compares runs of the nominal tt deck made close together
(laff bench, 2026-12-20 and 2026-12-21).

| Run | CPU seconds | Load average |
|---|---|---|
| whole bench, PULSE clocks, LA with Nx=4 pairs | 39.1 | 1.8 |
| PRBS deck alone, smooth clocks, same LA | 24.2 | about 2 |
| the same PRBS deck again | 39.3 | 4.9 |
| whole bench, smooth clocks, LA with sixteen input instances | 57.0 | 4.8 |

Scaled by the repeated PRBS deck, the whole bench now costs about 35 CPU
seconds a run on a quiet machine against 39 before. The smooth clocks save
about 40%, and the new LA gives most of that back. With all runs of a
corner in parallel, tt runs took 40 to 78 CPU seconds, ss runs 61 to 105, and ff runs 57 to 107 (206
for the nominal ff run, which simulates both ends with three retries). The
target of 15 to 20 CPU seconds a run is not reached.

The bench also runs the other end of the temperature range at ss and ff.
The offset sweep there costs about a second on every sample, and the PRBS7
run at the other end is made on the nominal sample only, which doubles that
one run.
