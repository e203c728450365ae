# fanburst

fanburst is a 10 Gb/s NRZ burst-mode receive slice for an OLT line card, on IHP SG13G2. The fast path is npn13G2 current-mode logic on a 2.5 V supply (VCC), and the deserialiser cells, bias switching and control are sg13_lv CMOS on 1.2 V (VDD). The receiver samples at quarter rate with a bang-bang CDR whose four I/Q phase interpolators turn eight 2.5 GHz phases into the data and edge clocks. The lane runs from the pad to 4-bit words at 312.5 MHz per stream.

```
 pad+ESD -> rx_term -> ctle -> la ==(fan-out 8)==> sampler x8 -> demux x8 -> c2c x16 -> deser x16 -> logic
                                                       ^            ^           ^             ^
 bench phases -> clkrx x4 -> pi x4 --------------------+--------> divider --> c2c (clock) -> wclk /4
                              ^ codes (VDD CMOS)
```

Each block is one hand-written ngspice subcircuit in `cells/`, built from the kit's devices only. The benches in `benches/` are Python scripts that write plain ngspice decks around the cells, and `fanburst/` holds the channel models, the link model and the measurements.

## 1. Results

The table below is filled from sign-off runs. Each figure names the run that made it, and "schematic" means the cells' SPICE netlists with estimated wire loads (no layout is extracted yet).

RESULTS_TABLE

Rows that are not met, and parts of the specification not built yet, are listed in `signoff/pending` with their reasons. CI prints that list after every run.

## 2. Tools

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Python 3.10 or newer, GNU make, and the sign-off command `signoff`. `signoff` judges the benches against the specification's limits at the typical, slow and fast corners. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## 3. Commands

Two commands do all the set-up on a fresh machine (the Python packages are installed by pip).

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane over the long channel at the typical corner (`CORNER=ss` or `ff` for the others) |
| `make check` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make check` is the test command that CI runs (`.ci/run`). `make bench BENCH=pi CORNER=ff` runs one block bench at one corner, `make lane-behav` runs the behavioural lane, and `make channels` regenerates the channel subcircuits in `channels/`.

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
