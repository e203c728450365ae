# Lane stop at the fast corner

## 1. Failure

The lane at ff (`signoff sim signoff/fanburst.toml lane --corner ff`, 2026-12-20, on the cells of that day) gave no figures. Each rung of the integration ladder stopped with a timestep too small, as the table below lists.

| Attempt | Method, largest step | Stop | Device |
|---|---|---|---|
| lane | trap, 5 ps | 0.65 ns | xla.xqa1 |
| lane_1 | gear, 10 ps | 0.12 ns | xla.xqb1 |
| lane_2 | gear, 4 ps | 10.36 ns | xd2.xqm1 |

## 2. Cause

The samplers, demux and divider sat on vccr, which ramped from zero in 0.5 ns, while the LA that drives the sampler data inputs sat on the full VCC from its operating point. At the start every sampler's input bases stood on the LA outputs near VCC with their collectors at 0 V, so the base-collector junctions were forward-biased and pulled the LA outputs down to 1.67 V. As vccr rose, the charge stored in those junctions dragged the LA outputs up to 3.03 V, 0.4 V above VCC, at 0.5 ns, and the LA's input pair lost its time step during that swing. The first two rungs stopped there.

The third rung passed the ramp and stopped later. A rerun of its deck from 9.6 ns to the stop, saving the D2 sampler's inner nodes, shows an ordinary event. The master latch was transparent and datap was rising through datan, so xqm1 was turning on. In the 400 ps before the stop its base-collector voltage ran from -0.29 V to +0.17 V (reaching about +0.27 V at full swing, as on every data high at ff), its collector-emitter voltage stayed between 0.7 V and 0.97 V, and the tail node held at 0.87 V. No node voltage was out of range, and the demux had no part in it. The step was lost in the 4 ps gear integration of a normal switching edge, after the non-physical start had left the run on its last rung.

With one VCC (below) the ramp no longer stopped anything, but the ff lane still lost its step on ordinary edges of the 1010 preamble: trapezoidal integration at 5.36 ns in the CTLE's stage 1 input device (xctle.xq1), the same with xmu 0.4 at 10.36 ns in stage 2 (xctle.xq3), and gear at 10 ps at 9.06 ns in xctle.xq3. The CTLE and LA outputs before each stop were ordinary data (CTLE common mode 2.15 V, 0.1 V of differential swing, LA outputs between 2.30 and 2.63 V). The front end alone (driver, channel, rx_term, CTLE, LA and bias, with the samplers as their input capacitance) ran through 11 ns at ff without a stop, so the trouble is the Newton solution of the whole deck at a time point where many devices switch at once, not a node out of range. ngspice cuts the step whenever Newton needs more than ten iterations (itl4), and at ff the cuts ran away.

## 3. Fix

Every cell with VCC now sits on the one VCC. The transient starts from the operating point at 60 % of VCC, where the latches' tails are starved, so the operating point is unique and converges. VCC then ramps to full value in 0.5 ns. The far-end driver stays at its own common mode: ramped with VCC, its step reached the pads a channel delay later and stopped the ff lane at 3.25 ns in the VCM regulator's sense device (xbias.xqs). A start from zero was tried first: the bias mirror's reference needs over 100 ns to pull its gate line down, and the sampler offset run of the tt lane stopped at 3.5 ns in the VCM regulator's follower (xbias.xql). The CMOS cells with latches stay on vddr, which ramps from zero, and measurements still begin at 2 ns. The same supplies feed the characterisation runs, so the model's clock delays come from the same start.

Both rungs of the ladder now allow a hundred Newton iterations a time point (`.options itl4=100`), which takes effect only where ten do not converge. A rerun of the ff deck with trapezoidal integration at 5 ps and that limit ran through 11 ns, past both stops. The third rung (gear at 4 ps) is dropped, because it cost the most and also stopped.

With these changes the lane at ff (2026-12-21) ran to its stop time on the first rung and met every lane row. It gave 0 errors in 143 bits at the samplers and 0 in 18 through the D2 stream, a CTLE eye of 256 mVppd and 0.89 UI, and a phase gap of 0.056 UI.
