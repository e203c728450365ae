# fanburst

fanburst is a 10 Gb/s NRZ burst-mode receive slice for an OLT line card, on IHP SG13G2. The fast path is npn13G2 current-mode logic on a 2.5 V supply (VCC), and the deserialiser cells, bias switching and control are sg13_lv CMOS on 1.2 V (VDD). The receiver samples at quarter rate with a bang-bang CDR whose four I/Q phase interpolators turn eight 2.5 GHz phases into the data and edge clocks. The lane runs from the pad to 4-bit words at 312.5 MHz per stream. Bursts are acquired by a binary search on the interpolator code and then tracked linearly, and the interpolators move a single fixed unit and one sign at each quadrant boundary, so their 128 codes give 128 distinct phases without a boundary glitch.

```
 pad+ESD -> rx_term -> ctle -> la ==(fan-out 8)==> sampler x8 -> demux x8 -> c2c x16 -> deser x16 -> logic
                                                       ^            ^           ^             ^
 bench phases -> clkrx x4 -> pi x4 --------------------+--------> divider --> c2c (clock) -> wclk /4
                              ^ codes (VDD CMOS)
```

Each block is one hand-written ngspice subcircuit in `cells/`, built from the kit's devices only. The benches in `benches/` are Python scripts that write plain ngspice decks around the cells, and `fanburst/` holds the channel models, the link model and the measurements.

## 1. Results

The figures below come from one full run of `.ci/run` (`signoff run signoff/fanburst.toml`) on a clean clone, 2026-12-20, on the schematic: the cells' SPICE netlists with estimated wire loads, since no layout is extracted yet. The lane's CTLE and interpolator codes came from the link model's eye (CTLE code 4 and interpolator code 66 at tt and ss), because the logic is not written yet.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lane, PRBS errors at the data samplers (bits compared) | 0 (at least 143) | 0 (143) | 0 (143) | no run: the transient stops early |
| Lane, PRBS errors through the D2 stream (bits compared) | 0 (at least 16) | 0 (18) | 2 (18) | no run |
| Eye at the CTLE output, height / width | at least 60 mVppd / 0.45 UI at ss | 272 mVppd / 0.84 UI | 227 mVppd / 0.91 UI | no run |
| Model against transistors, eye height / width gap | at most 20 % | 0.07 % / 9.7 % | 2.1 % / 0.53 % | no run |
| Phase gap, transistors against the model | at most 0.1 UI | 0.011 UI | 0.018 UI | no run |
| Power of the analog path and deserialiser cells | at most 380 mW at tt | 240.8 mW | | |
| Interpolator monotonic codes / INL | 128 / at most 0.1 UI | 128 / 0.049 UI | 128 / 0.052 UI | 128 / 0.062 UI |
| Interpolator with mismatch (5 samples at tt) | 128 / at most 0.1 UI | 128 / 0.054 UI worst | | |
| CTLE boost range, codes, largest step | 0 to at least 14 dB, at least 4, at most 5 dB | -1.39 to 16.94 dB, 8, 3.78 dB | -2.45 to 16.00 dB, 8, 3.68 dB | -0.26 to 16.98 dB, 8, 3.75 dB |
| LA and flip-flop, 40 mVppd PRBS7, 10 mismatch samples | 0 errors | 0 (128 bits each) | 0 | 0 |
| Termination return loss to 5 GHz | at least 10 dB | 17.7 dB | 16.2 dB | 18.2 dB |
| Bias current error | at most 10 % | 0.39 % | 0.45 % | 0.44 % |
| Divider, demux, c2c and deser errors | 0 | 0 | 0 | 0 |
| Clock c2c duty cycle | 40 to 60 % | 48.1 % | 54.1 % | 44.0 % |
| Largest npn13G2 collector-emitter voltage | at most 1.6 V | 1.41 V | 1.40 V | 1.41 V |
| Largest npn13G2 base-collector forward bias | at most 0.4 V | 0.388 V | 0.380 V | 0.435 V (missed) |
| Largest voltage across an sg13_lv device | at most 1.32 V | 1.26 V | 1.21 V | 1.30 V |

The eye below is the transistor CTLE output at tt over the 143 counted bits, with the model's prediction for the same bits, drawn by `make eye` from the lane run of `make lane` (2026-12-20, the same figures as the table).

![CTLE output eye at tt](doc/lane_eye_tt.png)

The transistor lane at tt simulates 260 bits and took 753 CPU seconds in that run. The whole sign-off took 113 and 126 CPU minutes in two runs (16 and 18 minutes on eight cores; the second ran after a bench refactor and gave identical figures), with the ff lane stopping early, which is over the 120 CPU minutes planned. The model rows (lock and tracking), the logic and its flow are not built yet. A simulation carries no noise in ngspice's transient, so these error counts prove no low error rate.

Rows that are not met, and parts of the specification not built yet, are listed in `signoff/pending` with their reasons. CI prints that list after every run.

## 2. Tools

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Python 3.10 or newer, GNU make, and the sign-off command `signoff`. `signoff` judges the benches against the specification's limits at the typical, slow and fast corners. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## 3. Commands

Two commands do all the set-up on a fresh machine (the Python packages are installed by pip).

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane over the long channel at the typical corner (`CORNER=ss` or `ff` for the others) |
| `make check` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make check` is the test command that CI runs (`.ci/run`). `make bench BENCH=pi CORNER=ff` runs one block bench at one corner, `make lane-behav` runs the behavioural lane, and `make channels` regenerates the channel subcircuits in `channels/`, and `make eye` draws the CTLE output eye of the last lane run.

## 4. Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block |
| `benches/` | block benches, the stress bench and the lane bench; `benches/behav/` holds behavioural stand-ins used only by the behavioural lane |
| `channels/` | generated channel subcircuits (short 3 dB, long 16 dB, 20 dB) |
| `fanburst/` | Python package: channels, link model, characterisation and measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds inputs written here |
| `doc/` | design review record, design notes and plots |
