# Vote sign and load paths in the stock flow

## 1. Failure

The logic must close every path in one 3.2 ns word-clock cycle on the kit's slow library (sg13g2_stdcell_slow_1p08V_125C) with a 5 % derate, and hold at slow and fast. The stock OpenROAD flow, stopped after clock tree synthesis, gave these figures for the main branch's RTL (run base below).

| Figure | Flow's report | Slow Liberty alone |
|---|---|---|
| Worst setup slack | -1.15 ns | -1.43 ns |
| Total negative slack | -119.0 ns | -124.7 ns |

## 2. Cause

Almost every failing path started at the counts that the vote counter registers at an edge and ended at the same edge's interpolator code registers, phase, freq or sequencer state. Three stages were in series: the vote total (the votes summed so far plus early less late, twelve bits in three operands), its sign, and the multiplexers behind the sign. For a search step these were the load candidate, the holding select, c + f and the reflected-weight switches of four codes. The half-UI move did the same with the two-word flip totals (a sum, a compare against detect_min and a compare against each other), and the acquisition state waited on words against timeout. Calibration's last code compared the widest width (a maximum) against cal_width before it wrote the CTLE table.

## 3. Fix

Every change keeps the cycle behaviour. The logic bench (signoff sim signoff/fanburst.toml logic -j 1) passed its 17 cases with no reset unknowns after each one. The table lists the changes that are in.

| Change | Modules |
|---|---|
| Early less late and edge less data flips are registered beside the counts | vote_counter |
| Vote totals summed on two operands, the zero test made without carries | loop_filter, burst_sequencer |
| The search step's direction and the half-UI move no longer enter active_c and active_d. The code registers form the switch words of every candidate (level, up, down, shift) and pick one at the last multiplexers | pi_outputs, burst_sequencer |
| The zero flag of each vote total is resolved first and the sign drives the last multiplexer of phase, freq and the codes | loop_filter, pi_outputs |
| c + f and held + f summed for both sources of f with a parallel-prefix carry | fanburst_logic |
| Words against timeout and the flip totals against detect_min and against each other are made an edge ahead on their operands' next values and registered. The register block gives the next values of timeout and detect_min | burst_sequencer, register_block |
| The widest width is compared against cal_width without forming the maximum | burst_sequencer |

Three further changes were tried and taken out again, because their runs came out worse (runs 7 to 9 below). They formed the registered compares for every next value of their operands, registered the widest width's compare, and registered the vote signs an edge ahead on the next vote sums. The sign flags first took the next word's votes from the vote counter's partial sums, which put a four-operand sum ahead of the compare (run 8). Taking them from two registered half differences instead (run 9) moved the worst path to held + f.

## 4. Runs

Every run used the stock flow with the burst logic's flow set-up and the constraints of the register port's request and acknowledge added as system ports (NUM_CORES=1, 2026-12-22). The figures are taken after clock tree synthesis, from the flow's report and from OpenSTA on the run's database with the slow Liberty alone and placement parasitics. The RTL in place is that of run 6.

| Run | RTL | Flow's WNS | Flow's TNS | Slow WNS | Slow TNS | Worst path |
|---|---|---|---|---|---|---|
| base | main branch | -1.15 ns | -119.0 ns | -1.43 ns | -124.7 ns | early_count to vote_sum, edge_count to pi_e0_w |
| 1 | registered vote difference, search step at the code registers | -0.97 ns | -77.3 ns | -0.99 ns | -81.8 ns | edge_count through the half-UI move to pi_d1_w |
| 2 | half-UI move at the code registers | -0.26 ns | -16.8 ns | -0.45 ns | -20.4 ns | net_votes to vote_sum, best_run to ctle_table |
| 3 | data total against detect_min in carry-save | -0.27 ns | -12.1 ns | -0.35 ns | -13.8 ns | phase low sum, best_run to ctle_table |
| 4 | sign last in phase and freq, c + f per source, widest width without a maximum | -0.36 ns | -13.3 ns | -0.39 ns | -15.2 ns | detect_min through the half-UI move to phase |
| 5 | detection compares registered | -0.38 ns | -14.9 ns | -0.51 ns | -16.7 ns | net_votes through the search sign to pi_e0_w |
| 6 | level flags ahead of the sign | -0.20 ns | -6.9 ns | -0.24 ns | -8.3 ns | state through the next edge total to edges_enough, search sign to pi_e1_s |
| 7 | compares per next value, width compare registered | -0.48 ns | -20.0 ns | -0.51 ns | -21.9 ns | net_votes through the search sign to pi_e1_w |
| 8 | vote signs registered, next votes from the partial sums | -1.49 ns | -24.6 ns | -1.50 ns | -28.0 ns | partial sums to search_negative |
| 9 | vote signs registered, next votes from registered halves | -0.59 ns | -17.9 ns | -0.65 ns | -24.6 ns | held through held + f to pi_d0_s |
| 10 | run 6's, synthesis aimed at 1.8 ns (ABC_CLOCK_PERIOD_IN_PS=1800) | -0.22 ns | -5.5 ns | -0.22 ns | -7.5 ns | state through the next edge total to edges_enough, c + f to pi_d0_w |

Hold at the slow corner stayed positive in every run, between +0.18 ns and +0.30 ns with the slow Liberty alone. For run 6 the fast Liberty alone gives +0.08 ns of hold (reset synchroniser) and +0.73 ns of setup (pi_e0_s output ports).

## 5. Open items

Run 6 misses the cycle at the slow corner by 0.24 ns. Its failing paths are the search step's sign to the code registers and to phase, and the detection compares' next values to edges_enough and data_enough. From run to run the same logic maps to between 1.6 ns and 2.2 ns after the clock to output of its first flop, and a path's rank moves with it. Synthesis maps against the typical library with the 3.2 ns period as its target, so it has no reason to keep a path short that meets the period at typical, and changes of the RTL alone have stopped paying off. Aiming synthesis at 1.8 ns (run 10, a setting of that run only) lowered the total negative slack but left the worst path at -0.22 ns.

Three groups of paths are outside the RTL's structure:

- The pi_e0_s output ports miss their falling-edge budget by 0.1 ns to 0.2 ns, because the clock tree's insertion delay (about 1.0 ns) comes ahead of a 1.6 ns half cycle. Synthesis also merges out_c[6:5] with the pi_e0_s flops, which adds a load to the port's flop.
- The register port's write data reaches the registered detection compares through the next values of timeout and detect_min. With the port's one-word bound these paths miss by 0.01 ns in run 6 and by up to 0.35 ns after global routing in run 7. The system side holds the write data from request to acknowledge, so they can take the same constraint as the register address.
- Repair after clock tree synthesis put chains of 10 to 23 sg13g2_buf_1 cells (named rebuffer) into paths that had about 1.7 ns of slack before it, for example phase[1] to phase[2] in run 3. The flow's own report did not count them, which is most of the difference between its figures and those of the slow Liberty alone.
