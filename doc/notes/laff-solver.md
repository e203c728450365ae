# laff bench matrix solver and operating point

## 1. Failure

In the full sign-off run of 2026-12-21 the laff bench took 39 to 82 CPU
seconds a run at tt, 56 to 110 at ss and 45 to 236 at ff, where 25 s a run
is needed to keep CI within 120 CPU minutes. Under KLU, which was tried first to cut that time, the operating
point stopped with NaN node voltages on 4 of the 10 tt mismatch samples
(laff bench, tt, 2026-12-21), in the 1010 run of samples 5 and 9 and in the
PRBS7 run of samples 2 and 7.

## 2. Cause

The matrix solver set most of the cost. The nominal tt PRBS7 deck took 53
CPU seconds under Sparse and 22 under KLU, with the same 3,915 time points
and 14,808 iterations, and its operating point took 13 seconds under Sparse
and 3 under KLU (scratch runs at tt, ngspice rusage).

The first Newton pass sends the self-heating HBT model to NaN when the
inner nodes of the samplers and the demux_in loads start from zero. The LA
with one sampler attached shows it, and the LA alone does not. Sparse
recovers through gmin stepping. Under KLU some samples do not recover, and
gmin stepping, source stepping and the transient operating point then all
fail. The resistor model's vmax warning in a demux_in load comes up in the
same runs.

## 3. Fix

The transient decks run under KLU. The nodesets now cover the inner nodes
of the LA stages, the sampler tails and emitters, and the demux_in loads and
tails as well, at levels that follow vcc. With these, the 1010 deck of tt
sample 5 converges without gmin stepping and without the NaN. A deck whose
KLU operating point still fails is run again under Sparse at the same step,
and the bench prints the count as solver_changes. Of the 33 runs at tt, ss
and ff with 10 samples each (laff bench, 2026-12-21), one needed it (ss
sample 6).

KLU alone changes the figures only in the last digit (phase error 0.298885
and 0.298896 ps on the nominal tt deck). The new nodesets start the latches
from a different state, which moves the supply current by up to 6 uA. The
different numerics also move the point at which a run stalls at the 4 ps
step, so a few runs now finish at 3 ps where they finished at 4 ps before,
or the other way round. Their phase error then moves by up to 0.09 ps and
their margin by up to 0.07 mV, the same spread as between the rungs of the
step ladder before. No error count, bit count or offset changed.

The stall itself is not removed. It comes at a clock edge, when a sampler
tail transistor turns on and its collector node, left floating while the
tail was off, falls by about 0.2 V within one 4 ps step. No smaller step
recovers from that point, and the LA input device is reported each time.
Gear integration, a tighter trtol, a gmin of 1 nS and a tighter abstol
each left a stall in place on at least one deck, rshunt stopped the
operating point, and trap damping (xmu = 0.3) moved the stall from 0.54 ns
to 2.14 ns in the ss sample 2 PRBS7 run.
The ladder of 4, 3 and 2 ps steps therefore stays.

Runs of the whole bench made one after another, the original bench first,
on the same sample and at a similar load (2026-12-21):

| Run | Sparse (CPU s) | KLU (CPU s) | KLU and inner nodesets (CPU s) |
|---|---|---|---|
| tt nominal | 38.2 | 23.3 | 24.0 (one retry) |
| tt sample 5 | 75.8 | 74.1 (Sparse again) | 45.8 |
| ss sample 2 | 95.1 | 38.5 | 55.9 |
| ff nominal, both temperature ends | 177.9 | 113.4 | not run |

The retries at 3 and 2 ps now cost more than the solver, and where a run
stalls sets much of its time. The target of 25 CPU seconds a run is met on
the nominal tt deck only.
