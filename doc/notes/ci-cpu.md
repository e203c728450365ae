# CI CPU time

## 1. Failure

The plan gives the whole CI run 120 CPU minutes (architecture, section 7). The CI run of 2026-12-21 on commit 6156abc took 198.4, the run on commit 05141cd took 153.2 and the run on commit c397b52 took 169.6 (all `.ci/run` on a clean clone, printed as ci_cpu_minutes).

## 2. Cause

The lane bench sets most of it. Its deck holds about 1,700 devices, of which 832 are sg13_lv MOS devices through OSDI (416 of them in the four interpolators' code decode, static in the lane) and 510 are npn13G2, and each Newton iteration costs 40 to 60 ms with device evaluation taking most of it. The 260 bits that the plan asks for take about 5,600 time points at a 5 ps largest step, and a 10 ps step loses the time step in the VBIC model with self-heating at tt as well. At ff the lane with self-heating loses its step and runs again without it (doc/notes/lane-ff-step.md), which costs more than the typical lane by itself. The model bench runs six times (three corners, and three more for the planted interpolator fault), and laff 33 times.

## 3. Attempts

The table below gives the CPU seconds of each bench in three rounds of work. The first column is the CI run of 2026-12-21 on commit 6156abc, the others come from `signoff sim` runs of 2026-12-21 and from the CI run on commit 05141cd. The machine's load changed between runs, so a single figure can move by a third.

| Bench | CI 6156abc | Single runs after the changes | CI 05141cd |
|---|---|---|---|
| lane, tt / ss / ff | 1529 / 1912 / about 2,150 with no figures | 1011 / 991 / 2532 (KLU first) | 991 / 721 / 2387 |
| laff, 33 runs | 2222 | means of 50 / 74 / 44 a run | 1256 |
| pi, 8 runs | 887 | 66 to 91 a run | 814 |
| model, 3 corners | 747 | 235 / 255 / 233 | 781 |
| stress, 3 corners | 531 | 88 / 151 / 163 | 457 |
| demux, divider, c2c | 295 / 294 / 165 | 31-65 / 30-53 / 22-52 | 208 / 104 / 156 |

Attempt 1 (2026-12-20, the repair L13): the laff and pi benches lost their duplicate transients, the lane's idle deser inputs became one instance of fourteen copies, and the lane's settings ladder was shortened. The CI run of 6156abc still took 198.4 CPU minutes.

Attempt 2 (2026-12-21): every block bench and the characterisation lost the breakpoints of their PULSE and PWL sources where the figures allowed it, KLU took over where the operating point held, and retries at finer steps were cut where their cause was found (doc/notes/demux-cpu.md, stress-cpu.md, divider-cpu.md, c2c-cpu.md, laff-solver.md, pi-bench-grid.md, characterise-cpu.md). Each bench kept its figures within its resolution. The block benches came down by a third to a half, but none reached the plan of under a minute a run at every corner.

Attempt 3 (2026-12-21): the lane's bench clocks became tanh-of-sine sources and its driver a B source without breakpoints, and its first attempt runs on KLU. The typical lane's transient fell from 1,373 to 787 CPU seconds and the ss lane's from 1,735 to 742, with the same figures. A 10 ps largest step lost the step at tt, and KLU on the ff rerun without self-heating took 1,620 CPU seconds against 1,290 for the default solver, so neither was kept.

## 4. Result

The run stays over the plan, mostly by the ff lane. The figure stands in signoff/pending as ci_cpu_minutes with the best run.

The run on commit c397b52 lost the step with self-heating at tt as well, on CTLE code 4, so its tt lane ran three attempts (1566 CPU seconds in all).

The run on commit b87c046 carried the extracted interpolator in every bench, the retimed transient in the pi bench and the interpolator's own configuration. Its lane lost the step with self-heating at every corner and took 1335, 2124 and 2423 CPU seconds at tt, ss and ff, and the pi bench took 723 and 769 s at tt and ss and passed its bound at ff. The interpolator's DRC took 1186 s in the run of its own configuration before it. The whole run took 293.8 CPU minutes, with the pi bench at ff passing its 15-minute bound twice (in the spec phase and in the retiming fault); in the CI run itself the interpolator's DRC took 10 s.

## 5. The frozen thermal state and the redrawn interpolator

The CI run of commit b593257 (2026-12-21) took 216.6 CPU minutes and 60 wall minutes on eight cores, with two ngspice runs outside CI on the machine during part of it. Every run took the frozen thermal state, so the lane made one attempt at each corner, and the retimed interpolator transient ran as the pi_skew bench of its own, which the retiming fault reruns alone. The table below gives the CPU seconds of each bench at tt, ss and ff in that run.

| Bench | tt | ss | ff |
|---|---|---|---|
| lane | 945 | 936 | 1487 |
| model | 390 | 394 | 395 |
| pi (without its 5 mismatch samples at tt) | 336 | 385 | 368 |
| pi_skew | 370 | 378 | 424 |
| stress | 138 | 304 | 323 |
| divider, demux, c2c, deser | 41 / 55 / 52 / 47 | 78 / 116 / 111 / 93 | 117 / 135 / 111 / 100 |
| term, ctle, bias | 17 / 34 / 14 | 28 / 49 / 26 | 14 / 35 / 9 |

The lane came down from 1335, 2124 and 2423 CPU seconds in the CI run of commit b87c046. In that run laff and the interpolator's mismatch samples stopped at the thermal fixture and cost little, so a run with them whole takes more: the laff bench's 30 samples took about 35 to 100 CPU seconds each when run again after the fixture's repair. The faults phase took 814 wall seconds for its three faults, of which the interpolator weight fault redraws and extracts the layout and reruns the model bench at three corners, and the retiming fault reruns pi_skew at three corners. The run stays over the 120 CPU minutes planned, and within the aim of about 200 that the plan now states, only without laff's full cost; the wall time is twice the 30 minutes aimed at.

The CI run of commit 2146cca, after the fixture's repair and with laff and the interpolator's mismatch samples whole, took 257.6 CPU minutes and 47 wall minutes with nothing else running on the machine, and exited 0.
