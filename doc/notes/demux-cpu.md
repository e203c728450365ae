# Demux bench CPU time

## 1. Failure

The demux bench took 54, 136 and 106 CPU seconds at tt, ss and ff in the full sign-off run of 2026-12-21, and 51, 149 and 123 when run again on its own (demux bench, 2026-12-21, 04:19 to 04:25 UTC), with 1, 5 and 0 repeated runs. At ss and ff that is about twice the minute a block bench may take.

## 2. Cause

A run of the bench is one nominal PRBS7 transient and about ten capture-window probes, and ss and ff run all of them at both ends of the temperature range. ngspice spends about 80% of a run in device evaluation, so the cost follows the Newton iterations, about three for every time point. The 10 ps largest step set nearly every time point, because a probe of 21.5 ns took about 2,600 points where the step limit alone gives 2,150, and the rest came from the PULSE and PWL corners.

A run that stops with a timestep too small was repeated with the trapezoidal method at 5 ps, which costs twice a normal run. Every stop is reported in the bench's clock follower (xqfp), either on the supply ramp or just after a rising clock edge, and the probes next to the capture window edge stop most often. At ss 5 of the 21 runs stopped.

Several cheaper settings were tried on single runs and dropped.

- Smooth clocks (the tanh of a sine) stopped in the follower with any largest step from 15 ps up.
- Smooth data edges (a tanh for every bit edge) let a 40 ps step straddle an edge, which moved data crossings by up to 6.5 ps.
- KLU gave no gain that stood out from the load on the machine.
- A 40 ps largest step stopped all ten runs at ff and 105 C, at the end of the supply ramp in the runs examined.
- A 20 ps largest step stopped all ten runs at ff and -5 C, at 0.69 ns (two thirds of the way up the ramp) in the runs examined.
- A tighter trtol stopped runs within the first 40 time points.

## 3. Fix

The largest step is now 20 ps. The PULSE and PWL corners stay breakpoints, so every clock and data edge is still stepped finely. The supply ramps carry a point every 50 ps up to the clock start, each one a breakpoint, so the power-up is stepped finely too. A run that stops is repeated at 20 ps with reltol=1e-4 first, which ran through on every probe that stopped at ss, then at 10 ps, which ran the two probes at ff and 105 C that stopped twice, then with the trapezoidal method at 5 ps. The 20 ps step saves about 30% of the Newton iterations of a run (23,631 against 16,683 in scratch runs of the tt nominal deck).

After the settling time no clock or data crossing moved by more than 0.25 ps from the 10 ps runs of the same probe, except in runs that either bench repeated (at most 0.72 ps). The capture window edge at tt lies within a fraction of a picosecond of the 185 ps probe, and at 20 and 40 ps that probe shows one error at the default reltol and none at reltol=1e-4. A setup or hold figure can therefore change by one 5 ps bisection step with the settings, inside the search's 7 ps resolution.

The power figure is a plain mean over the time points, so it shifts with the step pattern. It fell by 0.2 to 0.3% because the breakpoints now hold a larger share of the points. The time-weighted mean of the tt nominal run moved by less than 0.1% between largest steps of 10, 20 and 40 ps (4.645, 4.643 and 4.643 mW).

The following table compares the bench before (04:19 to 04:25 UTC) and after (04:59 to 05:02 UTC) the change, all runs on 2026-12-21. The slow and fast corners give their own temperature first and the other end after the slash.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| errors, bits | 0, 143 | 0, 143 | 0 / 0, 143 / 143 | 0 / 0, 143 / 143 | 0 / 0, 143 / 143 | 0 / 0, 143 / 143 |
| margin lead, ps | 188.7 | 188.7 | 182.5 / 183.5 | 182.6 / 183.5 | 189.3 / 188.6 | 189.3 / 188.6 |
| margin trail, ps | 206.4 | 206.4 | 207.6 / 211.6 | 207.6 / 211.6 | 205.9 / 201.7 | 205.8 / 201.6 |
| setup, ps | 11.3 | 11.3 | 17.5 / 16.5 | 17.4 / 16.5 | 10.7 / 11.4 | 10.7 / 11.4 |
| hold, ps | -6.4 | -6.4 | -7.6 / -11.6 | -7.6 / -11.6 | -5.9 / -1.7 | -5.8 / -1.6 |
| power, mW | 4.614 | 4.603 | 4.306 / 4.223 | 4.293 / 4.210 | 4.978 / 5.015 | 4.968 / 5.004 |
| repeated runs | 1 | 2 | 5 | 4 | 0 | 4 |
| time points, all runs | 33,243 | 21,004 | 74,952 | 42,896 | 61,543 | 41,598 |
| CPU seconds | 51.0 | 30.7 | 149.4 | 63.9 | 123.4 | 65.3 |

The machine was shared, with a load average of 5 to 16 during these runs, and the same probe deck run twice took 1.5 and 2.5 CPU seconds, so the time points give the steadier comparison. The bench now stays under a minute a run at tt only. At ss and ff about 1,700 time points and 0.4 s of start-up remain for every probe.
