# PI: retimed transient as a bench of its own

## 1. Failure

The pi bench ran the code sweep and the retimed carry and boundary transient one after the other at every corner. In the CI run of commit b87c046 it passed its 15-minute bound at ff, where its sweep lost the time step at 5 ps and ran again at 2.5 ps, and the planted fault pi_retime_slip, which only needs the retimed transient, reran the whole bench at three corners for about 2,400 CPU seconds.

## 2. Fix

The retimed transient is now the pi_skew bench, the same script run as benches/pi.py --skew, so both benches share one copy of the deck. The pi bench runs the sweep alone and no longer lists the retiming bank among its cells, and the pi_skew bench lists clkrx, pi, pi_ret, sampler and divider. The project row pi_skew_codes reads pi_skew.skew_codes, so the fault reruns the pi_skew bench alone. The interpolator's own configuration runs the pi bench without a flag. Both benches are bounded at 20 minutes, two and a half to four times their runs below, which leaves room for one rerun of the transient at half the time step.

## 3. Results

The runs below were made on the reduced extraction of the present layout, one corner a run without mismatch samples (signoff sim signoff/fanburst.toml, 2026-12-21). CPU seconds depend on the load of the machine, which other runs shared at the time.

| Bench | Corner | Figures | CPU (s) |
|---|---|---|---|
| pi | tt | monotonic_codes 128, inl_ui 0.0510, output_skew_ps 2.76 | 372 |
| pi | ss | monotonic_codes 128, inl_ui 0.0466, output_skew_ps 3.19 | 373 |
| pi | ff | monotonic_codes 128, inl_ui 0.0567, output_skew_ps 2.25 | 476 |
| pi_skew | tt | skew_codes 2.59, retime_skew_ps 5.88, output_skew_ps -0.35 | 314 |
| pi_skew | ss | skew_codes 2.31, retime_skew_ps 5.70, output_skew_ps -0.45 | 483 |
| pi_skew | ff | skew_codes 3.73, retime_skew_ps 2.94, output_skew_ps -0.30 | 360 |
| pi_skew with pi_retime_slip planted | tt | skew_codes 13.42, retime_skew_ps 4.36 | 348 |

At these rates a CI run spends about 50 CPU minutes on the pi bench (three corners and five mismatch samples) and about 40 on the pi_skew bench (three corners and the fault's three reruns), against about 95 for the old bench with its fault in the CI run of commit b87c046. The longer sweep of the note PI: settled code sweep takes most of what the split saves.

The planted fault applies to a clean copy of the tree and moves the row far past its 2 codes. It cannot be caught in CI while the row fails on the clean tree as well.
