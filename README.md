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

The figures below come from one full run of `.ci/run` on a clean clone with nothing beside it but the shared folder ({DATE}, commit {COMMIT}), which runs `signoff run signoff/fanburst.toml`. Transistor figures are on the schematic: the cells' SPICE netlists with estimated wire loads, since no layout is extracted yet. Model figures come from the link model with its parameters taken from block simulations at the same corner in the same run, and they are estimates that assume random jitter of 0.01 UI rms and deterministic jitter of 0.05 UI peak to peak beyond the channel. The lane runs on the codes that the RTL finds on the model at each corner: the RTL runs one burst in Icarus against the link model, calibrates the CTLE code and locks, and the transistor lane then runs open loop on the CTLE and interpolator codes it ends with. At slow and fast corners a block bench also runs at the other end of the temperature range, and the table gives the worse of the two.

| Row | Limit | Source | tt | ss | ff |
|---|---|---|---|---|---|
{ROWS}

A simulation carries no noise in ngspice's transient, so these error counts prove no low error rate. The whole run took {CPU} CPU minutes ({WALL} minutes on eight cores), against the 120 planned.

The eye below is the transistor CTLE output at tt over the 143 counted bits, with the model's prediction for the same bits, drawn by `make eye` from a lane run at tt. The training trace shows one burst of the RTL's twin on the long channel in the model, drawn by `make trace` from the model bench's tt characterisation.

![CTLE output eye at tt](doc/lane_eye_tt.png)

![Training trace](doc/training_trace.png)

The crossed corners (slow and cold, fast and hot at low supply, passives against transistors) were run once outside CI by `make crossed`, and doc/crossed_corners.md records every result.

Rows that are not met, and parts of the specification not built yet, are listed in `signoff/pending` with their reasons. CI prints that list after every run.

## 2. Tools

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Icarus Verilog 13, Python 3.10 or newer with cocotb, GNU make, and the sign-off command `signoff`. `signoff` judges the benches against the specification's limits at the typical, slow and fast corners. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## 3. Commands

Two commands do all the set-up on a fresh machine (the Python packages, cocotb among them, are installed by pip).

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane over the long channel at the typical corner (`CORNER=ss` or `ff` for the others), on the codes that the RTL finds on the model |
| `make check` | checks the committed channels against new fits, runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make check` is the test command that CI runs (`.ci/run`), and `.ci/run` prints the run's CPU minutes at the end. Other targets are listed below.

| Target | What it does |
|---|---|
| `make bench BENCH=pi CORNER=ff` | one block bench at one corner |
| `make logic` | the logic bench: the cocotb cases around the link model and the Icarus reset test |
| `make train CHAR=... CHANNEL=long` | one burst of the RTL on the model from a characterisation file, writing the codes it ends with |
| `make crossed` | each block's shortest bench at the four crossed corners, outside CI, writing doc/crossed_corners.md |
| `make eye`, `make trace` | the CTLE output eye of the last lane run, and the training trace of the last model bench run |
| `make channels`, `make plots` | the channel subcircuits in `channels/` and their loss plot |
| `make lane-behav` | the behavioural lane |

## 4. Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block |
| `benches/` | block benches, the stress bench, the lane, model and logic benches, and the crossed-corner configuration; `benches/behav/` holds behavioural stand-ins used only by the behavioural lane |
| `rtl/` | the logic, one SystemVerilog module a file |
| `tb/` | the logic's cocotb bench, its reset test and the training entry that the lane uses |
| `channels/` | generated channel subcircuits (short 3 dB, long 16 dB, 20 dB) |
| `fanburst/` | Python package: channels, link model, the loop's twin, characterisation and measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds inputs written here and `tests/faults/` the planted faults |
| `doc/` | design review record, crossed-corner table, design notes and plots |
