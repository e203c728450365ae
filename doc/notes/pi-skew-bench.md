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

## 4. Attempt on the redrawn layout

On the hand-placed layout the retimed transient moved an output edge by 2.36 codes at tt and 1.74 codes at ff (runs of the merged tree, 2026-12-21, retime_skew_ps 6.7 and 3.6). The bank's outputs still cross within 7 ps, and the carry kick from the decode nets into the buses is now zero, so the remaining displacement was sought in the gate lines. The estimate of the note PI layout: gate lines into the array, section 3, has the gate wiring lengthen the divider time constants of bits 2, 3 and 4 by 5 to 15 ps less than that of bit 0, which is already at the kit's smallest MIM. The bench saves only the code pins and the output, so the crossing times of the gate lines themselves were not measured in these runs.

Two changes of the gate cap_cmim of bits 2, 3 and 4 were run, both by the same amounts in opposite directions. The first lengthened each capacitor by the added time constant divided by its divider's Thevenin resistance at 1.5 fF/um2, so that the bits would cross with bit 0. The second shortened each capacitor by the same length, so that these bits lead bit 0 further. The capacitor lengths are listed below (all 2 um wide).

| Capacitor | Before | Lengthened | Shortened (kept) |
|---|---|---|---|
| C2i / C2q | 7.4 / 7.4 um | 8.4 / 8.3 um | 6.4 / 6.5 um |
| C3i / C3q | 17.5 / 17.5 um | 19.8 / 18.7 um | 15.2 / 16.3 um |
| C4i / C4q | 37 / 37 um | 42.3 / 41.6 um | 31.7 / 32.4 um |

The extracted wiring of each gate line moved by less than 1.1 fF with either change. The runs below were made after `make layout` on each change (signoff sim signoff/fanburst.toml pi_skew, one corner a run, no mismatch samples, 2026-12-21, folders under build/runs).

| Change | Run | Corner | skew_codes | retime_skew_ps | output_skew_ps | CPU (s) |
|---|---|---|---|---|---|---|
| lengthened | caps-skew-tt | tt | 2.77 | 6.72 | -0.022 | 355 |
| shortened | short-skew-tt | tt | 1.84 | 6.72 | -0.022 | 367 |
| shortened | short-skew-ss | ss | 1.57 | 6.65 | 0.064 | 366 |
| shortened | short-skew-ff | ff | 1.30 | 3.58 | -0.034 | 367 |

The shortened capacitors are kept, since they bring the row under its 2 codes at every corner. The direction disagrees with the estimate, which suggests that the retiming bank's drivers already make bit 0 the latest bit at its switches (the interpolator's own comment gives 12 to 15 ps behind drivers scaled like the bank), but the gate crossings must be measured to confirm this.

`signoff run signoff/pi.toml -j 1` was run on each change. DRC, LVS, extraction and the planted faults passed both times, and the spec step failed at all three corners before any INL figure. The bench's thermal fixture left 4.297 K within a sampler pair (xe3 ehm with the first change, xd0 ehm with the second), above its 1 K limit. The fixture solves an operating point, in which the capacitors are open, and gave the same 4.297 K with both sets of capacitors. It has carried a demux clock input stage since commit 5d21ef4. The INL and monotonic rows of the drawn interpolator therefore have no figure on either change.
