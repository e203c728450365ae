# Lane at the fast corner

## 1. Failure

The lane at ff gave no figures on the final cells (runs final_lane_ff and final_lane_ff2, and the CI run of 2026-12-21 on commit 6156abc). Every setting of the integration ladder lost its step a few nanoseconds in: trapezoidal at 5 ps, gear at 10 ps and gear at 4 ps, and on a deck cut to 9 ns also trtol=1, gear with maxord=2, xmu=0.3, reltol=5e-4, itl4=500 with gmin=1e-11, CTLE code 4 or 5 and either order of the clock converter's inputs. The stops fell between 3.4 and 11.5 ns, each in an HBT (the CTLE and LA pairs mostly, once a sampler and once an interpolator), and ngspice named the device's VBIC instance each time.

## 2. Cause

The VBIC model of ngspice-45 with self-heating (the kit's npn13G2 with selft=1, its default) loses Newton convergence in the ff lane: ngspice cuts the step to 6e-24 s without converging. The runs below were made on 2026-12-21 on the ff deck of final_lane_ff2 (CTLE code 5, c = 33) cut to 3.8 ns, where the full deck stops at 3.56 ns.

| Change to the deck | Result |
|---|---|
| none | stops at 3.56 ns in xctle.xq1 |
| selft=0 on every npn13G2 | runs through |
| VCC 2.5 V in place of 2.625 V | runs through |
| 27 C in place of -5 C | stops at 3.76 ns |
| cshunt=1e-16 | runs through 3.8 ns |
| cshunt=1e-16 with the smooth sources below, full length | stops at 5.16 ns |
| the same with abstol=1e-11 and vntol=1e-5 | stops at 5.16 ns |
| KLU | stops at 0.60 ns |
| tanh-of-sine bench clocks | stops at 3.36 ns |
| driver as a B source without breakpoints | stops at 3.96 ns |

The devices named are the lane's hottest: at the stop of a deck that stopped at 4.36 ns the CTLE pairs were 9 to 14 K above ambient, the LA's third stage 8.5 K and its second stage 7.2 K. With self-heating off the whole 26 ns ff lane ran through (1290 CPU-s). Which interpolator codes stop and which run through could not be predicted: the deck of the earlier ff lane that ran (c = 65) stopped at 4.36 ns on c = 33, and the final cells ran 12 ns on c = 65.

The laff bench's step retries at ss have the same signature. Its ss sample 2 stopped at 0.54 ns in xla.xqc1 at a 4 ps step and ran through with selft=0.

## 3. Fix

The lane bench keeps self-heating on its first attempt. When that attempt loses its step, the lane is run again on a copy of the cell netlist with selft=0 on every npn13G2 instance, and the bench prints lane_self_heating = 0. The characterisation that feeds the model keeps self-heating at every corner, and so do all block benches. This stands in signoff/pending as lane_self_heating, because the lane figures at ff then come from HBTs without self-heating.

In the CI run of commit 05141cd (2026-12-21) the tt lane's first attempt, on KLU with self-heating, failed at its first time point in xctle.xq1 on CTLE code 4, where the same bench had run through on code 5 earlier that day. The rerun without self-heating then carried the tt lane, with an eye height gap of 16.3 % against 11.1 % with self-heating on code 5. A failure at the first time point comes from KLU, not from the self-heating, so the ladder now tries the default solver with self-heating after such a failure, before it switches self-heating off (lane.next_rung).

In the CI run of commit c397b52 the tt lane on CTLE code 4 lost the step with self-heating on the default solver too, at 5.37 ns in xctle.xq1, after KLU had failed at the first time point, and ran on the rerun without self-heating. The self-heating stop is therefore not confined to ff.

The rerun has since been replaced. Every run now takes the frozen thermal state of doc/notes/thermal-frozen.md: each npn13G2 carries the rise that a balanced operating point with self-heating gives it, as its dtemp, with self-heating off. The lane makes one attempt on the default solver and a lost step fails the bench. On that state the lane ran through at ff, tt and ss in one attempt each (doc/notes/thermal-lane.md).
