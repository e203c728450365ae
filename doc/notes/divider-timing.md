# Demux capture timing

## 1. Budget

Every demux must capture its sampler's output with at least 100 ps to either
bit edge at typical. Group A samplers (D0, E0, D1, E1) switch between 0 and
150 ps after D0's clock edge, plus their clock-to-output delay, so their
outputs are all valid together over a 250 ps window. Group B is the same
window 200 ps later. The divider puts the ob crossing 250 ps plus its ca to ob
delay after D0's edge, and the oc crossing 450 ps plus its cb to oc delay.

The table lists the figures used and the runs that made them, all at the
typical corner.

| Figure | Value | Run |
|---|---|---|
| ca to ob delay | 45.2 ps | signoff sim signoff/fanburst.toml divider --corner tt |
| cb to oc delay | 50.6 ps | same run |
| demux setup, pin referred | 11 to 15 ps | signoff sim signoff/fanburst.toml demux --corner tt |
| demux hold, pin referred | -6 to -3 ps | same runs |
| sampler clock to output | 13 ps | scratch transient of cells/sampler.sp with two demux_in loads, five edges |

The setup and hold come from two versions of the bench, sweeping 48 and then
32 bits with a 7 ps search step, which is why each is a range.

## 2. Result

The table gives the distance from each group's capture to the nearest bit
edge, after the demux's setup or hold time is taken off.

| Group | Capture after D0's edge | Early side (E1 or E3) | Late side (D0 or D2) |
|---|---|---|---|
| A | 295 ps | 117 ps | 121 ps |
| B | 501 ps | 123 ps | 115 ps |

These are sums of block figures, not a run of the chain. They assume that
pi_e0's minus output crosses exactly 250 ps after D0's clock and that the
wiring from the divider to all eight demuxes matches. The lane checks the
chain on transistors at the corners.
