# Stress bench with real loads

## 1. Failure

The stress bench loaded its cells with capacitors (80 fF on each divider
output, 30 fF on each sampler output) and drove every clock pin from a bench
source that scaled with vcc. It ran each corner at the corner's own
temperature only. When pi_e0 was driven by its clock receivers and loaded
with its samplers and the divider, and the divider with its eight demuxes, a
scratch run at ff showed the interpolator's outputs floating at about 0.5 V
during the vcc ramp-down, which put 0.591 V of base-collector forward bias
on the clock transistors behind them (see the divider clock level note). The same
fixture then stopped at ff, at 105 C with an operating point that gmin and
source stepping could not find (trouble in xclki.xq1), and at -5 C in the
power sequence with a timestep too small in a c2c input follower at 0.67 us.

## 2. Cause

Capacitors and ideal clock levels hide the base currents and the supply
dependence of the real drivers. The interpolator's follower tails are
biased from a line that collapses with vcc, which a scaled source cannot
show. The larger fixture holds about fifteen latches, and the operating
point at full supply fails on them, as in the divider and demux benches.

## 3. Fix

The bench now has four fixtures, each on one vcc and one vdd. A fixture
measures only the cells it lists, and each of those is driven by its real
driver where that is a cell and loaded by its real next stage. The table
lists them.

| Fixture | Measured cells | Drivers | Loads |
|---|---|---|---|
| bias | bias | 50 uA reference | the cells' mirror diodes |
| front | rx_term, ctle, la | far-end pads at 1.75 V | eight samplers and 180 fF of fan-out wiring |
| clock | clkrx x2, pi, sampler x2, demux_in, divider, demux x2 | bench phases, LA-level data | a second interpolator on the clock receivers, samplers E0 and E2, divider, eight demuxes, c2c on each measured demux output and on oa |
| stream | c2c x2, deser, wclk | demux- and divider-level CML through 790 ohm | one deser cell, and 60 fF for the other fifteen clock pins of each clock net |

Loads that are not measured in a fixture are measured in another, where
their own drivers are real. The deser clock pins are small CMOS gates and
pass-gate sources that draw no DC current, so the fifteen cells that are not
simulated are given as wiring capacitance.

The clock fixture finds its operating point by a 20 ns transient from zero
with its inputs held (ngspice optran). That transient stops with a timestep
too small on the bias fixture, so the other fixtures keep gmin and source
stepping. The runs use a relative tolerance of 1e-3, which halved the CPU
time of a scratch run of the clock fixture against 1e-4 (19 s against 35 s
for 1.6 ns at ff). The power sequence starts from zero on every node (uic), which is the state of an
unpowered chip, with a 10 ns step. A run that stops is repeated with half
the step, then also with Gear integration, and the bench prints each
repeat. At ff and 105 C the clock fixture's steady run still stops at
0.13 ns in the input follower of a c2c on demux xm4 (xm4q1.xq2), at the
first retimer edge, under both rules, and completes at half the step, which
costs about 60 CPU seconds. The stream fixture's power run repeats at every
corner. Each fixture runs at the corner's temperature and at the other end
of the range, and the bench prints the worst of the two ends under the row
figures' names.

The table gives the bench's figures on the cells of 2026-12-21 00:35 (signoff
sim signoff/fanburst.toml stress at each corner, 2026-12-21).

| Corner | Collector-emitter | Base-collector forward bias | sg13_lv device | CPU |
|---|---|---|---|---|
| tt | 1.413 V (xctle.xq3) | 0.331 V (xpi.xqip2) | 1.251 V (xcd.xm11) | 88 s |
| ss, both ends | 1.515 V (xctle.xq3, -5 C) | 0.343 V (xpi.xqip2, -5 C) | 1.242 V (xdeser.xmsh0an, -5 C) | 208 s |
| ff, both ends | 1.432 V (xdivider.xq4e, -5 C) | 0.394 V (xbias.xqs, 105 C) | 1.318 V (xctle.xmc1, 105 C) | 218 s |
