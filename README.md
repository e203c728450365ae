# fanburst

fanburst is a 10 Gb/s NRZ burst-mode receive slice for an OLT line card, on IHP SG13G2. The fast path is npn13G2 current-mode logic on a 2.5 V supply (VCC), and the deserialiser cells, bias switching and control are sg13_lv CMOS on 1.2 V (VDD). The receiver samples at quarter rate with a bang-bang CDR whose four I/Q phase interpolators turn eight 2.5 GHz phases into the data and edge clocks. The lane runs from the pad to 4-bit words at 312.5 MHz per stream. Bursts are acquired by a binary search on the interpolator code and then tracked linearly, and the interpolators move a single fixed unit and one sign at each quadrant boundary, so their 128 codes give 128 distinct phases without a boundary glitch.

```
 pad+ESD -> rx_term -> ctle -> la ==(fan-out 8)==> sampler x8 -> demux x8 -> c2c x16 -> deser x16 -> logic
                                                       ^            ^           ^             ^
 bench phases -> clkrx x4 -> pi x4 --------------------+--------> divider --> c2c (clock) -> wclk /4
                              ^ codes (VDD CMOS)
```

Each block is one hand-written ngspice subcircuit in `cells/`, built from the kit's devices only. Beside each interpolator a retiming bank (`pi_ret`) takes the code on the word clock's falling edge, so all seven code bits reach the interpolator together, and the three interpolators that do not clock the divider carry dummy divider clock inputs (`divider_in`), so all four see the same load. The interpolator is placed by hand by a KLayout script (`layout/pi.py`) from the kit's PCells and is simulated extracted in every bench. In the lane the samplers that carry no stream end in demux input stages (`demux_in`), and demux clock input stages (`demux_clock_in`) keep the divider's load. The benches in `benches/` are Python scripts that write plain ngspice decks around the cells, and `fanburst/` holds the channel models, the link model and the measurements.

## 1. Results

The figures below come from the run of `.ci/run` of commit f41534f on a clean clone with nothing beside it but the shared folder (2026-12-22), which runs `signoff run` on signoff/fanburst.toml and signoff/pi.toml. The interpolator is the redrawn, hand-placed layout, simulated as its reduced extraction in every bench (Source "extracted"), and every other cell as its schematic, the cells' SPICE netlists with estimated wire loads. Every run takes the frozen thermal state described below. Model figures come from the link model with its parameters taken from block simulations at the same corner in the same run, and they are estimates that assume random jitter of 0.01 UI rms and deterministic jitter of 0.05 UI peak to peak beyond the channel. The lane runs on the codes that the RTL finds on the model at each corner: the RTL runs one burst in Icarus against the link model, calibrates the CTLE code and locks, and the transistor lane then runs open loop on the CTLE and interpolator codes it ends with. At slow and fast corners a block bench also runs at the other end of the temperature range, and the table gives the worse of the two.

| Row | Limit | Source | tt | ss | ff |
|---|---|---|---|---|---|
| Lane, PRBS errors at the data samplers (bits compared) | 0 (at least 143) | transistors, extracted interpolator | 0 (143) | 0 (143) | 0 (143) |
| Lane, PRBS errors through the D2 stream (bits compared) | 0 (at least 16) | transistors, extracted interpolator | 0 (17) | 0 (17) | 0 (17) |
| Eye at the CTLE output, height / width | at least 60 mVppd / 0.45 UI at ss | transistors, extracted interpolator | 268 mVppd / 0.89 UI | 200 mVppd / 0.85 UI | 260 mVppd / 0.90 UI |
| Model against transistors, eye height / width gap | at most 20 % | model and transistors | 9.1 % / 4.4 % | 4.2 % / 0.7 % | 4.2 % / 1.1 % |
| Phase gap, worst data sampler, transistors against the model | at most 0.1 UI | model and transistors | 0.059 UI | 0.070 UI | 0.081 UI |
| Power of the analog path and deserialiser cells | at most 380 mW at tt | transistors, extracted interpolator | 257.3 mW |  |  |
| Lock time, short / long channel, worst of 1,000 starts each, with a 512-bit 1010 preamble ahead of PRBS7, at the one setting the registers keep | at most 2,000 UI | model, extracted interpolator table | 1920 / 1920 UI | 1920 / 1920 UI | 1920 / 1920 UI |
| Starts that did not lock (of 2,000) | 0 | model, extracted interpolator table | 0 | 0 | 0 |
| Tracking at 200 ppm with drift and a supply step, worst phase (errors in bits) | at most 0.15 UI (0 in at least 100,000) | model | 0.129 UI (0 in 100000) | 0.124 UI (0 in 100000) | 0.129 UI (0 in 100000) |
| Jitter assumed, random rms / deterministic pp | at least 0.01 / 0.05 UI | model | 0.01 / 0.05 UI | 0.01 / 0.05 UI | 0.01 / 0.05 UI |
| Errors over the 20 dB channel (stretch) | 0 | model | 0 | 0 | 0 |
| Lock within 1,000 UI (stretch) | at most 1,000 UI | model | 1920 UI | 1920 UI | 1920 UI |
| Interpolator monotonic codes / INL | 128 / at most 0.1 UI | extracted | 128 / 0.040 UI | 128 / 0.038 UI | 128 / 0.051 UI |
| Interpolator monotonic codes / INL, 5 mismatch samples | 128 / at most 0.1 UI | extracted | 128 / 0.041 to 0.053 UI |  |  |
| Interpolator edge displacement at a retimed carry or boundary (project row) | at most 2 codes | extracted | 1.84 codes | 1.57 codes | 1.30 codes |
| Interpolator output duty error, largest over the odd codes (pi bench) | none | extracted | 0.74 ps | 0.99 ps | 0.50 ps |
| Clock receiver output swing | 250 to 300 mV | transistors | 271 mV | 288 mV | 253 mV |
| CTLE boost range, codes, largest step | 0 to at least 14 dB, at least 4, at most 5 dB | transistors | -4.35 to 15.89 dB, 8, 4.02 dB | -4.97 to 14.77 dB, 8, 4.04 dB | -3.61 to 16.19 dB, 8, 4.13 dB |
| LA and flip-flop, 40 mVppd PRBS7, 10 mismatch samples, errors | 0 | transistors | 0 | 0 | 0 |
| LA input offset, three sigma over 10 samples, upper / lower bound (project rows) | at most 10 mV / at least -10 mV | transistors | 7.37 / -6.42 mV | 9.44 / -8.03 mV | 8.88 / -7.57 mV |
| Logic bench failures / cases / outputs unknown after reset | 0 / at least 6 / 0 | RTL in Icarus | 0 / 17 / 0 |  |  |
| Logic in the stock flow: routing and antenna violations, derate | 0, at least 5 % | routed logic | 0, 5 % |  |  |
| Logic in the stock flow: setup / hold slack at the slow library | at least 0 / 0 ns | routed logic | -0.337 / 0.268 ns (setup not met, see signoff/pending) |  |  |
| Logic in the stock flow: setup / hold slack at the fast library | at least 0 / 0 ns | routed logic | 0.879 / 0.112 ns |  |  |
| Termination return loss to 5 GHz | at least 10 dB | transistors | 17.7 dB | 16.2 dB | 18.2 dB |
| Bias current error | at most 10 % | transistors | 0.39 % | 0.45 % | 0.44 % |
| Divider, demux, c2c and deser errors | 0 | transistors | 0/0/0/0 | 0/0/0/0 | 0/0/0/0 |
| Clock c2c duty cycle | 40 to 60 % | transistors | 49.6 % | 55.9 % | 41.0 % |
| Largest npn13G2 collector-emitter voltage | at most 1.6 V | transistors | 1.408 V | 1.516 V | 1.440 V |
| Largest npn13G2 base-collector forward bias | at most 0.4 V | transistors | 0.332 V | 0.346 V | 0.394 V |
| Largest voltage across an sg13_lv device | at most 1.32 V | transistors | 1.262 V | 1.259 V | 1.465 V (not met, see signoff/pending) |

A simulation carries no noise in ngspice's transient, so these error counts prove no low error rate. The CI run of commit f41534f exited 0 after 370.5 CPU minutes and 80 wall minutes: signoff/fanburst.toml gave SIGNOFF OPEN (56 of 58 spec items met, the two others stress_lv and flow_setup_slow, both in signoff/pending, and all four planted faults caught: logic_reflected_weight on logic_failures, logic_missing_reset on logic_reset_unknowns, pi_msb_weight on track_phase and pi_retime_slip on pi_skew_codes), and signoff/pi.toml SIGNOFF PASS with its layout fault caught by LVS. The flow bench took 1,878 wall seconds and 3,422 CPU seconds of it, most of them in detailed routing, and the lane took 1065, 1131 and 2138 CPU seconds at tt, ss and ff. The logic misses its cycle at the slow library by 0.337 ns on the routed design, on paths from the vote totals and the detection compares to the code registers (doc/notes/logic-load-select-timing.md).

The stretch rows of lock within 1,000 UI are not met. At the one setting the registers keep (decimation 2, settle 7, doc/registers.md), a start that takes the 16-code move locks in 60 words (1,920 UI): 7 until the burst is seen and the move is made, 32 of binary search (four steps of eight words, each waiting for the first word sampled wholly on its new code), the 10 fast tracking words, and a lock window of 11 (the loop latency with the bank's word, then two decisions of two words). Section 8 of the architecture (Timing budgets) names what shortens it: one vote word a search step with a shorter settle, and the code register loaded from its next value in tracking too, which takes a word off the loop latency. On an earlier state of the logic, with each code applied to the whole next word, all three on the loop's twin (one vote word, four words of latency and a settle of 5) gave 1,568 UI for the worst of 100 starts a channel, in a run of the twin outside the bench on the characterisation that the model bench wrote at tt on commit a3ad38a (2026-12-21). So 1,000 UI (31 words) would also need fewer fast words, a shorter lock window and a quicker detection, and each search step costs the loop latency, so a shorter latency is the largest lever.

Every transient, the characterisation that feeds the model and every block bench run on a frozen thermal state (fanburst/thermal.py, doc/notes/thermal-frozen.md). An operating point with self-heating, at the corner's full supplies with every differential input and clock balanced, gives each npn13G2 its temperature rise, and the runs then carry that rise as the device's dtemp with self-heating off, so the model and the lane share one thermal state and the lane runs in one attempt. Every bench prints the largest rise difference within a pair, which stayed under 0.06 K. What the frozen state leaves out is the cooling of a fully switching pair against a balanced one (0.7 to 1.6 K under data) and the thermal tail of the pattern (up to 0.5 K between the two devices of a pair); on a CTLE and LA deck at ff these moved crossings by at most 0.13 ps and gain by at most 0.08 % against full self-heating (`make thermal-check`, 2026-12-21). In the lane the samplers whose outputs carry no stream end in demux input stages, with demux clock input stages on the divider so that it keeps its load, and the lane prints the smallest sampler output swing at the instant each decision is read (1.02, 1.05 and 0.94 of the nominal swing at tt, ss and ff in this run), and each interpolator's output duty error (at most 0.21 ps).

The eye below is the transistor CTLE output at tt over the 143 counted bits, with the model's prediction for the same bits, drawn by fanburst/plots.py from the tt lane of the CI run of commit b593257. The training trace shows one burst of the RTL's twin on the long channel in the model, drawn by `make trace` from a model bench characterisation at tt made before the CI run of commit b87c046 (2026-12-21), with the final loop.

![CTLE output eye at tt](doc/lane_eye_tt.png)

![Training trace](doc/training_trace.png)

The interpolator's layout below is drawn by `layout/pi.py`, which places the kit's PCells by hand from the devices of cells/pi.sp, and plotted from its GDS by `layout/plot.py` (`make layout-plot`). The weights are drawn as one array of unit cells in common-centroid order, the decode sits in its own substrate-tie ring, and only its filtered gate lines enter the array (doc/notes/pi-floorplan.md). Its own configuration, signoff/pi.toml, found no DRC violation and an LVS match, gave an area of 95,449 um2, and caught the planted layout fault, a via left out, by LVS (`signoff run signoff/pi.toml` in the CI run of commit b593257, SIGNOFF PASS, with the extracted INL row met at tt, ss and ff). The summing nodes carry 23.40 and 23.46 fF of wiring, the carry's kick from decode nets into the buses is zero, and ibus, qbus, ibias and the cascode emitters stay over their aims (50.7, 53.9, 42.9 and 11.6 to 12.8 fF), after three recorded attempts (doc/notes/pi-layout-bus-aims.md). The benches simulate Magic's extraction with its couplings under 1 fF moved to ground and each transistor's fingers joined (`layout/reduce.py`), which sums junction areas by terminal net. On one sweep at tt run outside CI, Magic's netlist as written and the reduced one gave 128 monotonic codes each and INLs of 0.0410 and 0.0404 UI, with every code 0.46 to 0.67 ps later on Magic's (doc/notes/pi-reduce-junctions.md).

![Interpolator layout](doc/pi_layout.png)

The crossed corners (slow and cold, fast and hot at low supply, passives against transistors) were run once outside CI by `make crossed` before the interpolator was redrawn and before the frozen thermal state, and doc/crossed_corners.md records every result.

The transistor lane was also run once over the 20 dB channel at tt outside CI (`make lane-20db`, 2026-12-21, on commit 83b6ee6, before the logic repairs and the bank's code delay in the model), on the codes that the RTL found on the model of that channel. It gave no error in 143 bits at the data samplers and 16 through the stream, and a CTLE output eye of 147 mVppd and 0.89 UI (doc/lane_20db.md).

Rows that are not met, and parts of the specification not built yet, are listed in `signoff/pending` with their reasons. CI prints that list after every run.

## 2. Tools

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Icarus Verilog 13, Python 3.10 or newer with cocotb, GNU make, the OpenROAD flow scripts under `FLOW_HOME` with Yosys and OpenROAD, and the sign-off command `signoff`. `signoff` judges the benches against the specification's limits at the typical, slow and fast corners. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## 3. Commands

Two commands do all the set-up on a fresh machine (the Python packages, cocotb among them, are installed by pip).

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane over the long channel at the typical corner (`CORNER=ss` or `ff` for the others), on the codes that the RTL finds on the model |
| `make check` | checks the committed channels against new fits, runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make check` is the test command that CI runs (`.ci/run`), and `.ci/run` prints the run's CPU and wall minutes at the end. Other targets are listed below.

| Target | What it does |
|---|---|
| `make bench BENCH=pi CORNER=ff` | one block bench at one corner (`BENCH=pi_skew` for the retimed carry and boundary transient) |
| `make thermal-check` | the CTLE and LA at ff on the frozen thermal state against full self-heating, outside CI |
| `make logic` | the logic bench: the cocotb cases around the link model and the Icarus reset test |
| `make flow` | the logic through the stock OpenROAD flow on ihp-sg13g2, from synthesis to the routed and filled design, in build/flow (the flow bench runs it afresh and times the result) |
| `make train CHAR=... CHANNEL=long` | one burst of the RTL on the model from a characterisation file, writing the codes it ends with |
| `make crossed` | each block's shortest bench at the four crossed corners, outside CI, writing doc/crossed_corners.md |
| `make eye`, `make trace` | the CTLE output eye of the last lane run, and the training trace of the last model bench run |
| `make layout`, `make layout-plot` | the interpolator's GDS, its extraction and the netlist the benches simulate (part of `make build`), and the layout plot |
| `make channels`, `make plots` | the channel subcircuits in `channels/` and their loss plot |
| `make lane-20db` | the transistor lane over the 20 dB channel at tt, outside CI, writing to build/runs/lane_20db |
| `make lane-behav` | the behavioural lane |

## 4. Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block |
| `benches/` | block benches, the stress bench, the lane, model and logic benches, and the crossed-corner and 20 dB lane configurations; `benches/behav/` holds behavioural stand-ins used only by the behavioural lane |
| `layout/` | the interpolator's KLayout script, the reduction of its extracted netlist and the layout plot |
| `rtl/` | the logic, one SystemVerilog module a file |
| `flow/` | the logic's set-up for the stock OpenROAD flow: its configuration, timing constraints and routing tracks |
| `tb/` | the logic's cocotb bench, its reset test and the training entry that the lane uses |
| `channels/` | generated channel subcircuits (short 3 dB, long 16 dB, 20 dB) |
| `fanburst/` | Python package: channels, link model, the loop's twin, characterisation and measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds inputs written here and `tests/faults/` the planted faults |
| `doc/` | design review record, crossed-corner table, design notes and plots |
