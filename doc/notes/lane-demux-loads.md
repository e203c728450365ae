# Lane demux loads and sampler swing

## 1. Design

In the lane all eight samplers work, and only D2 carries a stream: its demux, the data converter on output 0 and the deser cell. Every other sampler output ends in demux_in, the demux's two input pairs with their tails. Each of those seven demuxes also leaves its clock input stage on its group's divider output (demux_clock_in: the demux's five clock pairs and tails, with the clock pin wiring). The divider therefore drives four demux clock inputs on each group output, as in the slice. The table below lists the loads of each sampler and divider output.

| Net | Loads in the lane |
|---|---|
| D2 outputs | demux, then c2c on output 0 and the converter input stand-in on output 1 |
| D0, D1, D3, E0 to E3 outputs | demux_in |
| divider ob (group A) | four demux_clock_in (D0, E0, D1, E1) |
| divider oc (group B) | the D2 demux and three demux_clock_in (E2, D3, E3) |
| 1.25 GHz clock and word clock | the deser and one deser input stage holding fifteen copies of every device |

demux_in takes the bias output of the demux it stands for, and demux_clock_in mirrors the diode of the demux_in beside it, so every bias output still serves one tail of the slice. Both are lane loads. The slice's power counts eight demux cells at the power of the lane's one demux and sixteen data converters at the power of c2c_d2, and the power of the demux_in and demux_clock_in instances is taken out of the lane's supply total.

The lane reads each sampler as the sign of its differential output 250 ps after its clock's rising crossing. A sampler whose output has collapsed still reads right that way, so the lane also prints the output at that instant as a fraction of the sampler's nominal swing of 265 mV (the slave latch's 255 ohm loads at its 1.03 mA tail). The figure sampler_swing_min_frac is the smallest over all eight samplers and every counted decision, and it must be at least 0.5. A data sampler's decisions count where its designed bit lies in the preamble and PRBS, and an edge sampler's where both bits beside its boundary do.

## 2. Failure

The lane used to carry a full demux on every sampler, with capacitor stand-ins for the converter inputs on the outputs without a stream, where the specification's lane ends those samplers in a demultiplexer input stage. It also checked no sampler's swing.

The first clock input stage took its tail gates from the demux_in's diode through a 20 kohm and 150 fF filter, as divider_in does from its interpolator. In the tt lane run of 2026-12-21 (`signoff sim signoff/fanburst.toml lane --corner tt`, commit 65d322e) each demux_clock_in drew 2.61 mA from VCC against 2.06 mA for the D2 demux, whose five tails are the same devices on the same clock nets.

## 3. Cause

The VCC ramp at the start of the lane kicks every tail node up, and the kick couples into the tail gates. A bias node with its diode recovers within a nanosecond or so, but the filtered gates of the clock stage sit behind 20 kohm with about 0.7 pF of gate and filter capacitance, a time constant near 15 ns. A scratch transient of one demux_in, one clock stage and the bias cell under the lane's ramp showed the filtered gate at 0.770 V at 2 ns and 0.685 V at 26 ns, against 0.638 V at the operating point.

## 4. Fix

The clock stage's tails now sit on the demux_in's diode node directly, as the demux's own tails sit on its diode. In the same scratch transient the clock stage then drew 2.07 mA, five tails at the current of the demux_in's two.

divider_in has the same filter and shows the same excess in the lane (3.48 mW, about 1.39 mA against the 1.0 mA of its four tails in that run), and the bias nodes of every cell start about 0.1 V high after the ramp and settle over tens of nanoseconds (0.746 V at the start and 0.652 V at 25 ns in the scratch transient). Those tails run hot in the lane's power window, so the lane's power figure is somewhat high.

## 5. Group A timing

Group A no longer carries a stream in the lane, so the lane no longer prints group A's setup and hold into the deser cells (group_a_setup_ps and group_a_hold_ps). The demux bench covers the group A demux's own capture, the deser bench the deser cell's setup and hold to its 1.25 GHz clock, and the divider bench the delays from the interpolator clocks to the ob and oc outputs. The lane prints group B's setup and hold at the deser pins and the spacing from each group A demux clock edge to the group B edge after it (demux_clock_spacing_ps). The demux and converter are the same cells in both groups, so group A's data change that spacing ahead of group B's.

## 6. Runs

The table below gives the figures of the lane runs at tt on these loads.

| Figure | Commit 65d322e (filtered clock stage) | Commit eeb3e93 |
|---|---|---|
| Sampler errors (bits compared) | 0 (143) | 0 (143) |
| D2 stream errors (bits compared) | 0 (17) | 0 (17) |
| Phase gap D0 / D1 / D2 / D3 | 0.068 / 0.070 / 0.070 / 0.048 UI | 0.068 / 0.070 / 0.070 / 0.048 UI |
| phase_gap_ui, the worst | 0.0705 UI | 0.0704 UI |
| Smallest swing fraction (sampler) | 1.096 (D2) | 1.096 (D2) |
| Group B setup / hold at the deser pins | 214 / 579 ps | 215 / 578 ps |
| Demux clock spacing, group A to B | 208 ps | 208 ps |
| Slice power | 277.9 mW | 277.9 mW |
| demux_clock_in / D2 demux, each | 6.53 / 5.16 mW | 5.26 / 5.16 mW |
| Transient CPU, attempt with self-heating / run without | 257 / 655 s | 197 / 847 s |
| Bench CPU | 1105 s | 1214 s |

Both runs lost the step with self-heating about 1 ns in (in xctle.xq1 and xctle.xq2) and ran through without it (lane_attempt 2), so their figures come from HBTs without self-heating. The eye at the CTLE output read 290.6 mVppd and 0.90 UI in both, with gaps to the model of 16.5 % in height and 2.8 % in width. The run without self-heating took 655 and 847 CPU seconds on nearly the same deck. Both runs shared the machine with other simulations, and the difference was not looked into. The slice power is the same in both runs, since the stand-ins are taken out of it. Before this change the lane carried 240 HBTs in its eight demuxes, and it now carries 212 in the D2 demux, the seven demux_in and the seven clock stages.
