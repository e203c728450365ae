# Crossed corners

This file is written by `make crossed` through fanburst/crossed.py from the runs it names.

## 1. Corners

The crossed corners pair a process corner with the opposite end of temperature, or with passives from the other side. Each corner is listed below.

| Corner | MOS | HBT | Resistors | Capacitors | VCC (V) | VDD (V) | Temperature (C) |
|---|---|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | wcs | 2.375 | 1.14 | -5 |
| fast_hot | ff | bcs | bcs | bcs | 2.375 | 1.14 | 105 |
| slow_rcfast | ss | wcs | bcs | bcs | 2.5 | 1.2 | 27 |
| fast_rcslow | ff | bcs | wcs | wcs | 2.5 | 1.2 | 27 |

## 2. Results

The table below gives every row of each block's shortest bench, from one run for each bench and corner on the schematic netlists with the nominal sample. The runs began on 2026-12-21 at commit 1327eb8, with uncommitted changes to 14 paths. 0 of 40 runs failed and 0 figures miss their limit.

| Row | Limit | slow_cold | fast_hot | slow_rcfast | fast_rcslow |
|---|---|---|---|---|---|
| differential return loss of pad and termination up to 5 GHz | at least 10 | 16.407 dB | 18.055 dB | 18.127 dB | 16.422 dB |
| smallest CTLE boost at 5 GHz over DC gain | at most 0 | -3.7575 dB | -1.688 dB | -2.0365 dB | -3.4702 dB |
| largest CTLE boost at 5 GHz over DC gain | at least 14 | 15.736 dB | 15.699 dB | 14.557 dB | 17.98 dB |
| CTLE boost codes | at least 4 | 8 | 8 | 8 | 8 |
| largest boost step between adjacent CTLE codes | at most 5 | 3.9183 dB | 3.663 dB | 3.7692 dB | 4.2778 dB |
| bits of PRBS7 decided in the limiting amplifier and flip-flop bench | at least 127 | 128 | 128 | 128 | 128 |
| interpolator codes per 400 ps whose step is positive | at least 128 | 128 | 128 | 128 | 128 |
| interpolator INL | at most 0.1 | 0.046977 UI | 0.057049 UI | 0.060472 UI | 0.043498 UI |
| worst bias current against its design value | at most 10 | 0.41769 % | 3.2821 % | 1.4143 % | 1.7623 % |
| missed or extra edges of the CML divide-by-two and its retimer | at most 0 | 0 | 0 | 0 | 0 |
| bit errors of the CML 1:2 demultiplexer at 2.5 Gb/s | at most 0 | 0 | 0 | 0 | 0 |
| bit errors of the CML-to-CMOS converter at 1.25 Gb/s | at most 0 | 0 | 0 | 0 | 0 |
| duty cycle of the converted 1.25 GHz clock, lower bound | at least 40 | 55.909 % | 45.957 % | 52.479 % | 46.716 % |
| duty cycle of the converted 1.25 GHz clock, upper bound | at most 60 | 55.909 % | 45.957 % | 52.479 % | 46.716 % |
| bit errors of the CMOS 1:4 deserialiser cell at 1.25 Gb/s | at most 0 | 0 | 0 | 0 | 0 |
| parallel loads of the deserialiser word register in every word, lower bound | at least 1 | 1 | 1 | 1 | 1 |
| parallel loads of the deserialiser word register in every word, upper bound | at most 1 | 1 | 1 | 1 | 1 |
| largest collector-emitter voltage of any npn13G2, the model card's vce_max | at most 1.6 | 1.5213 V | 1.3848 V | 1.4028 V | 1.4582 V |
| largest base-collector forward bias of any npn13G2 | at most 0.4 | 0.34273 V | 0.32545 V | 0.32388 V | 0.37579 V |
| largest voltage across any sg13_lv device, at power-up with either supply absent too | at most 1.32 | 1.2424 V | 1.202 V | 1.2871 V | 1.2516 V |

## 3. Failed runs

Every run finished and printed its figures.

## 4. Failures of earlier runs

The runs below failed before the block was mended, and pass in this run. Each note gives the failure, its cause and the fix.

| Bench | Corner | Note |
|---|---|---|
| ctle | slow_rcfast | CTLE highest boost at slow_rcfast |
