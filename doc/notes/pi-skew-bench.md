# PI: retimed transient as a bench of its own

## 1. Failure

The pi bench ran the code sweep and the retimed carry and boundary transient one after the other at every corner. In the CI run of commit b87c046 it passed its 15-minute bound at ff, where its sweep lost the time step at 5 ps and ran again at 2.5 ps, and the planted fault pi_retime_slip, which only needs the retimed transient, reran the whole bench at three corners for about 2,400 CPU seconds.

## 2. Fix

The retimed transient is now the pi_skew bench, the same script run as benches/pi.py --skew, so both benches share one copy of the deck. The pi bench runs the sweep alone and no longer lists the retiming bank among its cells, and the pi_skew bench lists clkrx, pi, pi_ret, sampler and divider. The project row pi_skew_codes reads pi_skew.skew_codes, so the fault reruns the pi_skew bench alone. The interpolator's own configuration runs the pi bench without a flag. Both benches are bounded at 20 minutes, about three times their run at ff, which leaves room for one rerun of the transient at half the time step.

## 3. Results

The runs below were made on the reduced extraction of the present layout, one corner a run without mismatch samples (signoff sim signoff/fanburst.toml, 2026-12-21). CPU seconds depend on the load of the machine, which other runs shared at the time.

| Bench | Corner | Figures | CPU (s) |
|---|---|---|---|
| pi | tt | monotonic_codes 128, inl_ui 0.0499, output_skew_ps 2.76 | 253 |
| pi | ff | monotonic_codes 128, inl_ui 0.0567, output_skew_ps 2.25 | 336 |
| pi_skew | tt | skew_codes 2.59, retime_skew_ps 5.88, output_skew_ps -0.35 | 314 |
| pi_skew | ff | skew_codes 3.73, retime_skew_ps 2.94, output_skew_ps -0.30 | 360 |
| pi_skew with pi_retime_slip planted | tt | skew_codes 13.42, retime_skew_ps 4.36 | 348 |

The planted fault applies to a clean copy of the tree and moves the row far past its 2 codes. It cannot be caught in CI while the row fails on the clean tree as well.
