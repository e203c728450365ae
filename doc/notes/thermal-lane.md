# Lane on the frozen thermal state

## 1. Failure

ngspice-45's VBIC with self-heating lost its time step a few nanoseconds into the lane at every corner in the CI run of commit b87c046 (2026-12-21). The bench then reran the lane with selft=0 at ambient, so every lane figure came from cold HBTs while the characterisation that feeds the model ran hot, and the attempts that lost the step took about a third of the lane's CPU time. The lane took 2,423 CPU seconds at ff in that run.

## 2. Fix

The lane now makes one attempt, on the frozen thermal state of the corner (thermal-frozen.md), with the trapezoidal rule, itl4=100, the default solver and a largest step of 5 ps. A lost step fails the bench. KLU is not used, because it failed at the first time point of this deck once. The characterisation in the same bench process runs on the same frozen netlist, so the model and the lane share one thermal state. The bench prints lane_frozen, the number of frozen HBTs, the hottest rise and the largest rise difference within a pair. It still prints lane_attempt, always 0, because the eye plot finds the lane's folder by it.

## 3. Result

The lane ran through at ff on its one attempt (`signoff sim signoff/fanburst.toml lane --corner ff`, 2026-12-21, build/runs/lane_ff). The table below sets its figures beside the ff lane of the CI run of commit b87c046, which came from the rerun without self-heating.

| Figure | Frozen, one attempt | CI run of b87c046, rerun at ambient |
|---|---|---|
| Sampler errors (bits compared) | 0 (143) | 0 (143) |
| D2 stream errors (bits compared) | 0 (18) | 0 (17) |
| CTLE eye height / width | 273.6 mVppd / 0.906 UI | 278 mVppd / 0.91 UI |
| Model eye height / width gap | 8.9 % / 0.72 % | 10.6 % / 0.4 % |
| Phase gap | 0.083 UI | 0.074 UI |
| Power | 308.9 mW | |
| Largest rise difference within a pair | 0.057 K | |
| Hottest device | 13.14 K (CTLE) | |
| Characterisation CPU | 210 s | |
| Transient CPU, after the characterisation | 1,404 s | |
| Lane CPU | 1,615 s | 2,423 s |

The CTLE code was 5 and the interpolator codes 96, 96, 0 and 0. The transient CPU figure counts the training and the one lane run. Against the 2,423 CPU seconds of the CI run, which held the attempts that lost their step, the whole lane took 33 % less and its transient alone 42 % less.

The lane at tt ran through on its one attempt as well (`signoff sim signoff/fanburst.toml lane --corner tt`, 2026-12-21, build/runs/lane_tt), on CTLE code 4 and interpolator code 66 for D0. The table below sets it beside the tt lane of the same CI run.

| Figure | Frozen, one attempt | CI run of b87c046, rerun at ambient |
|---|---|---|
| Sampler errors (bits compared) | 0 (143) | 0 (143) |
| D2 stream errors (bits compared) | 0 (18) | 0 (17) |
| CTLE eye height / width | 284.6 mVppd / 0.901 UI | 291 mVppd / 0.90 UI |
| Model eye height / width gap | 14.4 % / 2.70 % | 16.5 % / 2.8 % |
| Phase gap | 0.071 UI | 0.069 UI |
| Power | 278.3 mW | 277.9 mW |
| Largest rise difference within a pair | 0.040 K | |
| Characterisation CPU | 233 s | |
| Transient CPU, after the characterisation | 1,004 s | |
| Lane CPU | 1,237 s | 1,335 s |

The lane at ss ran through on its one attempt too (build/runs/lane_ss, 2026-12-21), on CTLE code 4 and interpolator code 35 for D0. The table below sets it beside the ss lane of the same CI run.

| Figure | Frozen, one attempt | CI run of b87c046, rerun at ambient |
|---|---|---|
| Sampler errors (bits compared) | 0 (143) | 0 (143) |
| D2 stream errors (bits compared) | 0 (17) | 0 (17) |
| CTLE eye height / width | 213.2 mVppd / 0.908 UI | 217 mVppd / 0.91 UI |
| Model eye height / width gap | 11.0 % / 1.40 % | 12.8 % / 1.1 % |
| Phase gap | 0.073 UI | 0.067 UI |
| Largest rise difference within a pair | 0.020 K | |
| Characterisation CPU | 184 s | |
| Transient CPU, after the characterisation | 796 s | |
| Lane CPU | 980 s | 2,124 s |

Over the three corners the lane took 3,832 CPU seconds on one attempt each, against 5,882 in the CI run of commit b87c046.
