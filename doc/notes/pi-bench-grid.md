# PI bench: time grid and breakpoints

## 1. Failure

The pi bench took 138, 169 and 150 CPU seconds at tt, ss and ff (signoff sim signoff/fanburst.toml pi, one corner at a time, 2026-12-21), and 94 to 147 seconds a run in the full CI run of the same day, against about 45 seconds a run.

## 2. Cause

ngspice's statistics (rusage all) on the tt deck show what sets the cost. The deck has 1,788 equations. Device evaluation takes 72 % of the analysis, matrix factoring and solving 20 %, and every time point needs about 3.8 Newton iterations. The loads are a large part of each iteration: a short run of 8 ns at an 8 ps step took 5.2 s with the interpolator and clock receivers alone and 8.7 s with the divider added. Of the 19,911 time points at tt, 11,315 sit at the 5 ps step limit, and most of the others follow the eight PULSE corners of the bench phases in every period and the corners of the code pin ramps, since each corner is a breakpoint that restarts the time step.

The breakpoints also made the phase table depend on where an output edge falls. For codes 4 to 9 of each quadrant the output edge comes just after a bench phase edge, inside the short steps that follow its corners, while the other codes are measured on the 5 ps grid. A run with a 2.5 ps step and smooth bench phases served as the reference (tt, scratch run, 2026-12-21). The table below compares the phase tables of other settings with it, after removing the mean offset.

| Setting at tt | Time points | Largest code error (ps) | RMS code error (ps) | INL (UI) | Smallest step (ps) |
|---|---|---|---|---|---|
| 2.5 ps, smooth phases (reference) | 29,306 | | | 0.0480 | 1.644 |
| 5 ps, PULSE phases (old bench) | 19,911 | 0.51 | 0.15 | 0.0490 | 1.705 |
| 5 ps, smooth phases | 14,669 | 0.12 | 0.04 | 0.0478 | 1.711 |
| 6.25 ps, smooth phases | 11,729 | 0.19 | 0.05 | 0.0481 | 1.717 |
| 6 ps, smooth phases | about 12,200 | 0.95 | 0.46 | 0.0566 | 0.858 |

A step that divides the period puts the time points at the same places in every period and stays within 0.2 ps of the reference. A 6 ps step does not, and single codes move by up to 1 ps. Steps of 7, 8, 10 and 12.5 ps, and a 6.67 ps step that divides the period exactly, stopped with a timestep too small in an npn13G2 of a clock receiver or of the interpolator. The same stop came at 8 ps with the sampler loads alone, but not with the divider alone or with no load. KLU stopped in the same way at 3.3 ns with a singular matrix warning, and it could save at most the 20 % spent in the matrix. The 6.25 ps step was not taken up, because the step limit still sets every time point and the next step that divides the period stopped.

With smooth phases from the first time point, the 5 ps deck at tt stopped at 3.3 ns (signoff sim, 2026-12-21), while the same settings with a rounding difference in the edge shape ran through. A scratch deck with PULSE phases and constant code pins stopped at 3.9 ns as well. Every stop came at a bench phase edge within the first 4.4 ns, and no run that passed 4.4 ns stopped later.

## 3. Fix

The bench phases are PULSE sources for the first eleven periods, with the PULSE count limit, and then go on as a tanh of a sine with the same crossings and 16 ps 10-90 % edge. The smooth part takes over at a trough, where both parts sit low with no slope. The code pins are sums of tanh steps centred where the old 20 ps ramps crossed half way. Code 0 is held 13 periods in place of six, so every code is measured on the even 5 ps grid. The deck saves only the vectors that it writes. The start is the same as in the old bench, which has not stopped in the runs recorded so far, but the scratch deck above shows that PULSE phases lower the risk of an early stop without removing it.

The table below compares the time points and CPU seconds of the old and new bench on the same cells (2026-12-21). The mismatch samples ran in pairs, old then new, one run at a time at a load average of 3 to 10. The old nominal corners ran one at a time at a load average near 5, the new tt with its five samples in parallel at a load average near 12, and the new ss and ff one at a time at 8 to 12. A scratch run of the new tt deck at a load average near 5 took 83 s. CPU seconds grow with the load on the machine, while time points do not.

| Run | Time points old | Time points new | CPU old (s) | CPU new (s) |
|---|---|---|---|---|
| tt | 19,911 | 15,510 | 138 | 151 |
| ss | 18,791 | 14,646 | 169 | 70 |
| ff | 18,807 | 14,646 | 150 | 105 |
| tt, sample 1 | 18,791 | 14,646 | 88 | 76 |
| tt, sample 2 | 18,791 | 14,646 | 92 | 66 |
| tt, sample 3 | 18,791 | 14,646 | 110 | 77 |
| tt, sample 4 | 18,791 | 14,646 | 112 | 91 |
| tt, sample 5 | 18,791 | 14,646 | 113 | 83 |

The figures of the nominal corners are given below, old against new.

| Figure | tt old | tt new | ss old | ss new | ff old | ff new |
|---|---|---|---|---|---|---|
| monotonic_codes | 128 | 128 | 128 | 128 | 128 | 128 |
| inl_ui | 0.04896 | 0.04724 | 0.05213 | 0.05125 | 0.06061 | 0.06185 |
| step_min_ps | 1.705 | 1.736 | 0.403 | 0.406 | 1.521 | 1.586 |
| step_max_ps | 4.595 | 4.615 | 5.179 | 5.040 | 5.157 | 5.272 |
| delay_ps | 99.10 | 98.96 | 111.73 | 111.91 | 88.14 | 87.74 |
| swing_mv | 259.7 | 259.5 | 257.7 | 257.1 | 275.8 | 275.9 |
| pi_mw | 16.727 | 16.717 | 14.483 | 14.486 | 19.795 | 19.780 |
| clkrx_mw | 4.628 | 4.615 | 3.794 | 3.783 | 5.752 | 5.737 |
| skew_max_steps | 2.707 | 2.703 | | | | |

The mismatch samples keep 128 monotonic codes. Their figures are given below, old against new.

| Sample | inl_ui old | inl_ui new | step_min_ps old | step_min_ps new | step_max_ps old | step_max_ps new |
|---|---|---|---|---|---|---|
| 1 | 0.05044 | 0.04871 | 1.623 | 1.640 | 4.568 | 4.586 |
| 2 | 0.05159 | 0.04977 | 1.761 | 1.785 | 4.606 | 4.616 |
| 3 | 0.04982 | 0.04857 | 1.769 | 1.790 | 4.550 | 4.583 |
| 4 | 0.05419 | 0.05210 | 1.749 | 1.763 | 4.678 | 4.621 |
| 5 | 0.05149 | 0.05023 | 1.666 | 1.676 | 4.729 | 4.721 |

Codes 4 to 9 of every quadrant move by up to 0.8 ps at tt and 1.3 ps at ff, which is the breakpoint error of the old bench, and the INL and step figures follow them. The codes of the first quadrant also move by up to 0.3 ps, because code 0 still drifts slowly during its settling (about -0.015 ps a period at tt, -0.04 ps at ff and +0.03 ps at ss) and the sweep now starts seven periods later. The same drift moves delay_ps. The supply currents are averages over the time points, so the old bench weighted the bench phase edges more, and the 2.5 ps reference gives the new clkrx_mw (4.611 mW) within 0.1 %.

The bench takes 22 % fewer time points, and a new run costs 66 to 91 CPU seconds at the load averages above, so the 45 seconds are not reached. The rest of the cost is set by the 5 ps step, which the stops above hold in place, and by the loads. A later code-bit skew transient at every carry and quadrant boundary can enter the sweep as further skewed cases, at five periods a case, because the code pins take any list of changes and skewed pins.
