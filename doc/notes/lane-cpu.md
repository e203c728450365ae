# Lane run time and step losses

## 1. Failure

The lane bench took 723 CPU seconds at the typical corner in its first
complete run, against a plan of about 480. The transient of 260 bits alone
took 9.6 minutes at a 5 ps largest step. Later runs with a 10 ps largest
step lost their time step in the input pair of the CTLE or the LA as the
data arrived (3.8 ns and 4.9 ns into the run).

## 2. Cause

The lane holds about 1,200 devices. The four interpolators contribute 484
sg13_lv MOS devices, most of them in the code decode, which stays static in
the lane but is still evaluated at every time point, and deser and wclk
another 234. The PSP and rppd models run through OSDI and cost most of the
time. A largest step of 2 ps cost about 35 s a nanosecond, 5 ps about 22 s
and 10 ps with gear integration about 20 s. The step losses come with the
kit's self-heating HBT model, which also upsets the first Newton pass.

## 3. Fix

The lane transient tries the trapezoidal rule at 5 ps, gear at 10 ps and
gear at 4 ps in turn, each in its own folder, and prints which one ran as
lane_attempt. The
pin-load run uses bench references for the tail currents and starts its
ramps as soon as the latches' rails are up. The bench still runs over its
plan, and the interpolator's decode is the largest share left.

The lane now carries the full slice's clock loads as cells: a demux on every sampler, and the deser, one deser input stage for the group A stream and one input stage holding fourteen copies of every device on the 1.25 GHz clock and the word clock. The fourteen idle stand-ins run as that one instance because their pins are alike. The bench prints the characterisation's CPU time and the transient's. The table below gives them for the lane runs of 2026-12-20 and 2026-12-21.

| Run | Characterisation (s) | Transient (s) | Total (s) |
|---|---|---|---|
| tt, fifteen separate input stages | 243 | 1209 | 1452 |
| tt, one stage of fourteen copies | 153 | 752 | 905 |
| ss, one stage of fourteen copies | 138 | 1285 | 1424 |
| ff, one stage of fourteen copies | 160 | 1031 | 1190 |

The transient is about 85 % of the bench, so the lane stays well over its plan of 8 CPU minutes a corner. Its deck holds about 1,700 devices, of which the four interpolators hold 416 sg13_lv devices that stay static in the lane but are evaluated at every time point. The ss run shared the machine with more jobs than the tt runs.

Since commit 65d322e the lane carries one demux (D2's), a demux input stage on each of the other seven samplers and seven demux clock input stages, and the deser input stand-in holds fifteen copies, since no group A stream is left. The note on the lane's demux loads gives the CPU time of its tt runs.
