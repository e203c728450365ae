# Characterisation CPU time

## 1. Failure

The block characterisation took 153 CPU seconds at tt in a lane bench run of 2026-12-21 (lane, tt), against a target of 75 seconds a corner. Runs of the unchanged characterisation on the current cells (model, 2026-12-21) took 128, 171 and 168 seconds at tt, ss and ff without the sampler decision run, and the clock drift runs 35, 27 and 43 seconds more.

## 2. Cause

Device evaluation sets the cost of every transient here. The matrix factor and solve take about a tenth of the clock delay run, so KLU gains nothing: on the tt drift deck it gave the same 890 time points and 3273 iterations in the same time. The time points of the transients are set by the largest step (5 ps in the clock runs, 2 ps in the pin load and decision runs) and not by the truncation error, so that step stays. With a 10 ps step the drift deck still lies at the step limit at every point, and with 20 ps it stops on a timestep too small during the supply ramp.

The table below gives the time points of the transients at tt (model, 2026-12-21).

| Run | Length (ns) | Time points before | Time points after | Points at the step limit after |
|---|---|---|---|---|
| clock delay | 17.2 | 3492 | 3450 | 3436 |
| clock drift, each of four | 4.4, now 2.8 | 890 | 570 | 556 |
| sampler decision | 7.2 | 5641 | 3609 | 3596 |
| pin loads | 1.64 | 825 | 825 | at least 815 |

Three parts of the cost could go.

- The sampler decision run had eight PULSE clocks and a PWL data source. Their corners put a breakpoint every few picoseconds, and 3227 of its 5641 time points lay below the 2 ps step.
- All but one of the 19 operating point runs of the model bench at the three corners began with a plain Newton pass that failed after its 100 iterations, before gmin stepping found the solution. The front end run has eleven operating points, one for each of its eight AC sweeps and three more.
- The drift runs held their code for six periods after the start. The delay of the last edge moves by 0.013 to 0.028 ps a period from the second period on at every corner.

The clock delay run cannot be shortened. With three periods a code, the last two edges of codes 16 and 112 still differ by 3.8 ps and 5.4 ps at tt, above the 3 ps that the run accepts. An earlier first change gains 5 % and moves the delay of code 40 by 0.18 ps. A start at 0.8 ns instead of 1.2 ns in the pin load run moves the sampler data load by 1.6 % and the demux clock load by 0.8 %, so that start stays too.

## 3. Fix

The sampler decision run takes its clocks from tanh-of-sine B sources with the crossings and the 10-90 time of the old ramps, and its data from a B source with the same corners. Every operating point skips the plain Newton pass (option noopiter). The drift runs stop two periods after the start. The code pins of the clock delay run are B sources as well, which removes their breakpoints. Every pwl() ends on a flat segment (see the note on the code pins after the last corner).

The table below compares the figures before and after on the same cells. Every run was made on 2026-12-21, the model bench for the delays and drift and the sampler decision run alone, on the CTLE output level of the corner's own long-channel front end, for the offset. The delay change is the largest over the 128 code delays of the three channels.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| largest code delay change (ps) | | 0.0007 | | 0.0005 | | 0.0004 |
| clock_cold_ps | 156.01 | 156.11 | 165.28 | 165.34 | 146.87 | 146.96 |
| clock_hot_ps | 159.19 | 159.25 | 168.85 | 168.91 | 149.90 | 149.97 |
| clock_nominal_ps | 156.91 | 156.99 | 168.85 | 168.91 | 146.87 | 146.96 |
| clock_supply_ps | 157.30 | 157.35 | 168.46 | 168.52 | 147.15 | 147.23 |
| drift_temperature_ps | 3.181 | 3.148 | 3.572 | 3.573 | 3.026 | 3.017 |
| drift_supply_ps | 0.384 | 0.365 | -0.390 | -0.385 | 0.277 | 0.270 |
| sampler offset (ps) | -1.60 | -2.45 | -3.10 | -2.90 | -1.05 | -1.85 |
| track_phase (UI) | 0.1114 | 0.1078 | 0.1076 | 0.1139 | 0.1182 | 0.1182 |

The CTLE and LA responses and the pin loads are unchanged to a few parts in a million, and every other figure of the model bench is unchanged.

The absolute clock delays of the drift runs move by up to 0.1 ps and the drift figures by up to 0.03 ps, because the clock path is still settling at the rate given above. The sampler offset moves by less than the 2.1 ps that the data slide past the clocks each period, which is the resolution of that run. Note that the tanh edge has the old ramp's 10-90 time but a 37 % steeper slope at its crossing.

The track_phase row moves by 0.004 UI at tt and 0.006 UI at ss. It is the largest phase error of the bang-bang loop over 100,000 bits, and it jumps with far smaller changes of its drift inputs. On the tt characterisation from before, a temperature drift 0.01 ps larger than 3.181 ps gives 0.1037 UI in place of 0.1114 UI, and the drift figures from after give 0.1078 UI, the value of the run after. The row keeps at least 0.03 UI of margin at every corner.

The table below gives the CPU time of each corner before and after (model bench, and the sampler decision run alone). The CPU time of the same deck varied by up to a factor of 1.5 between runs on this machine, for example 23.4 s and 35.7 s for the sampler decision run at tt, so the time points above are the better measure.

| Corner | Characterisation before (s) | After (s) | Drift before (s) | After (s) | Sampler decision before (s) | After (s) |
|---|---|---|---|---|---|---|
| tt | 128.0 | 118.6 | 35.0 | 24.3 | 34.5 | 35.7 |
| ss | 170.6 | 155.9 | 27.4 | 15.7 | 48.3 | 31.2 |
| ff | 167.5 | 129.4 | 42.7 | 30.6 | 56.5 | 41.9 |

The characterisation does not reach 75 seconds a corner. The clock delay run and the pin load run take most of what remains, both at their step limit, and neither can be shortened without moving its figures.
