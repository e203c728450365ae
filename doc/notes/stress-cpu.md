# Stress bench CPU time

## 1. Failure

The stress bench took 92, 204 and 235 CPU seconds at tt, ss and ff in the full sign-off run of 2026-12-21, where the bench budget is 120 seconds a corner, both temperature ends together. Runs of the unchanged bench on the current cells took 118, 198 and 252 seconds (stress, tt, ss and ff, 2026-12-21).

## 2. Cause

Most of the time goes to the clock fixture. The table below gives the ngspice statistics (`rusage all`) of its two tt decks, run alone on the cells of 2026-12-21.

| Deck | Time points | Newton iterations | Device load (s) | Matrix factor (s) |
|---|---|---|---|---|
| clock, steady | 389 | 1463, and about 1340 in the settling transient | 27.6 | 8.9 |
| clock, power sequence | 590 | 1993 | 22.8 | 8.7 |

About two thirds of the steady deck is the 20 ns transient that finds its operating point. It cannot be cut, because the tail mirror pins of the demux and interpolator settle slowly (the demux pin is at 0.522 V after 5 ns, 0.618 V after 10 ns, 0.638 V after 20 ns and 0.638 V after 40 ns). A 10 ns settling moves the largest base-collector forward bias of the deck by 9 mV at tt, and a 5 ns one by 50 mV, while a 40 ns one moves the deck's figures by 1.2 mV at most. The settling transient stops on a timestep too small with a step of 100 ps or 200 ps.

In the power sequence, 531 of the 584 time points of the clock deck lie at the 10 ns largest step, so the step limit sets them and the step stays.

Two kinds of run were repeated. The stream power sequence stops at 10 ns at tt, at ss -5 C and at ff -5 C, and is repeated at 5 ns. At tt it stops with a timestep too small in the word clock converter's input follower (xck.xq2) at 2.90 us, while vcc is absent and vdd ramps. The clock fixture's steady deck stops at ff 105 C, 132.5 ps into the run, in a load converter's input follower (xm4q1.xq2), and is repeated at 2.5 ps. Under KLU it stops at the same time point with Gear integration too.

## 3. Fix

The bias, front and clock fixtures run under KLU. On the same decks it cuts the matrix factor time to about a third and gives the same waveforms to 0.1 nV, and the operating point converges at every corner and at both temperature ends. The stream fixture keeps the default solver, because under KLU its deser latches settle on the other side, both at the operating point and at power-up, and the largest sg13_lv voltage of that fixture moves by 5 mV. The stream power sequence runs at 5 ns from the start, which is the step its repeat used.

The table below compares the bench before and after on the same cells. Each pair of runs was made back to back (stress, 2026-12-21), because the CPU time of a run depends on the load of the machine, and the load average is given at the start of each run. The figures are the worst of both temperature ends.

| Corner | CPU before (s) | CPU after (s) | Load before / after | vce_max_v (V) | vbc_max_v (V) | lv_max_v (V) |
|---|---|---|---|---|---|---|
| tt | 118.2 | 87.6 | 16.3 / 11.9 | 1.41274 | 0.331446 | 1.25107 |
| ss | 197.8 | 150.9 | 5.4 / 5.0 | 1.52133 | 0.34273 | 1.24235 |
| ff | 252.3 | 163.4 | 3.7 / 17.1 | 1.4324 | 0.39436 | 1.31839 |

The three figures are the same before and after at every corner. Of the 110 deck figures behind them, 108 are unchanged in value and device. The stream power sequence at the two 105 C ends now runs at 5 ns where it ran at 10 ns. Its largest sg13_lv voltage moves from 1.173 V to 1.167 V at ss and from 1.277 V to 1.293 V at ff, where a run with steps of 5 ps around the converters' first edge (4.36 us) gives 1.294 V. The worst of the ends comes from other decks at both corners.

Note that the peak of that power sequence depends on the step in a way that coarse steps do not bound. At ff 105 C the same deck gives 1.322 V at 2.5 ns, 1.362 V at 1.25 ns and 1.445 V at 0.5 ns, all above the 1.32 V limit, while 5 ps steps around the edge give 1.294 V. The 5 ns step has been checked against a resolved edge on this deck at ff 105 C only.

The bench does not reach 100 CPU seconds a corner at ss and ff. The clock fixture's settling transient and its power sequence take most of what remains, and the repeat of its steady deck at ff 105 C costs about 27 seconds more.
