# Transistor lane over the 20 dB channel

## 1. Design of the run

The 20 dB channel is the specification's stretch case, and its judged row stays in the model bench. This run puts the same transistor lane as the judged lane row over that channel (channels/channel_20db.sp, 20 dB at 5 GHz, 3.67 ns of delay). The bench characterises the front end over the 20 dB channel at the corner, the RTL runs one burst in Icarus against the link model built from that characterisation and calibrates the CTLE code, and the lane then runs open loop on the CTLE and interpolator codes that the RTL ends with. The interpolator is the reduced extraction, every other cell its schematic, and the transient runs on the frozen thermal state. Nothing else differs from the long-channel lane.

The run is kept outside CI. benches/lane_20db.toml holds it as the bench lane_20db (`benches/lane.py --channel 20db`), with no row, and `make lane-20db` runs it at tt.

## 2. Run

The table below names the one run made.

| Item | Value |
|---|---|
| Command | `make lane-20db`, which runs `signoff sim benches/lane_20db.toml lane_20db --corner tt --samples 0 -j 1` |
| Corner | tt (27 C, VCC 2.5 V, VDD 1.2 V) |
| Date | 2026-12-21, 23:06 to 23:25 UTC |
| Tree | commit 83b6ee6 |
| Result | completed, exit 0 |
| CPU time | 1,097 s for the bench: 253 s of characterisation and training, 844 s of lane transient |
| Wall time | 18 min 41 s |

The runs at ss and ff were not made.

## 3. Results

The codes below are the ones the lane ran on. The RTL locked after 2,499 words of its training burst, CTLE calibration included, with the model's data phase at 0.047 UI from eye centre. The model's own eye alone picks the same CTLE code, whose eye is the widest of the eight (0.912 UI against 0.826 UI for code 4 and 0.793 UI for code 6).

| Code | Value |
|---|---|
| CTLE | 5 |
| pi_d0, pi_e0 | 20, 20 |
| pi_d1, pi_e1 | 52, 52 |
| Loop code c | 20 |

The error counts and eye figures printed by the bench are listed below. The 268 bits launched hold 30 settling bits, the 16-bit preamble and PRBS7, and the counted window is the preamble and one PRBS7 period.

| Figure | Value |
|---|---|
| Bits launched | 268 |
| Errors at the data samplers (bits compared) | 0 (143) |
| Errors through the D2 stream (bits compared) | 0 (16) |
| CTLE output eye, height / width, transistors | 147.1 mVppd / 0.890 UI |
| CTLE output eye, height / width, model | 140.8 mVppd / 0.914 UI |
| Model against transistors, eye height / width gap | 4.3 % / 2.7 % |
| Phase gap, worst data sampler, transistors against the model | 0.061 UI (D1) |
| Sampler output swing at the read instant, smallest | 1.003 of nominal (D2) |
| Logic word capture, setup / hold | 1.656 / 1.539 ns |
| Group B stream at the deser pins, setup / hold | 214 / 576 ps |
| Power of the analog path and deserialiser cells | 257.3 mW |

For comparison, the long-channel lane at tt in the CI run of commit b593257 gave 0 errors in 143 and 17 bits, a CTLE eye of 268 mVppd and 0.89 UI, and a phase gap of 0.054 UI. The 20 dB channel therefore closes the eye's height to about 55 % of the long channel's, while its width at the CTLE output is unchanged.

A transient carries no noise, so these counts show the decisions correct on this pattern and prove no low error rate.
