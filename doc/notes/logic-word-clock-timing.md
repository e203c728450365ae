# Checker and word path over the word-clock cycle

## 1. Failure

The PRBS7 checker formed its 64-bit mismatch, counted it, added the count to the 16-bit error count and took its sync decision in one 3.2 ns cycle. The vote counter summed 16 vote bits in one cycle, and the 1:2 stage loaded its 128 output bits and its 64-bit first half on one enable from half. With the kit's Liberty fan-out limit of 8, a 100 to 200-load enable needs a buffer tree of four to five levels, about 1.5 to 2 ns on the slow library.

## 2. Fix

The checker counts a word over the six edges that follow it, since a 64-bit word arrives every second edge.

| Edge | Stage |
|---|---|
| 1 | mismatch against the PRBS7 run (in sync) or against self-prediction |
| 2 | eight counts of 8 bits, and sync from a clean word |
| 3 | two counts of 32 bits |
| 4 | word_errors and the sync-loss flag |
| 5 | sync dropped, low 7 bits of the error count added |
| 6 | high 9 bits of the error count stepped on the carry, saturating at 65,535 |

The run that history predicts is registered on the edge between words, and the error count's high part and its all-ones flag are registered ahead of the edge that uses them. The mismatch select reads its own copy of ~sync, and half of the run is formed from an inverted copy of history. word_errors now follows the word at data_out by four edges instead of one, and a word checked in sync with more than 16 errors drops sync two words later than before.

The vote counter counts fours on its first stage and halves on its second, so the loop latency keeps its five words. The 1:2 stage loads its first half on every edge, and every 16 output bits load on their own toggle that runs as ~half. A toggle fed from its own output is not merged with half by synthesis. The code override measures each move an edge before making it (note "System clock inputs and the register port").

## 3. Runs

The figures below come from quick runs of the whole logic on 2026-12-21, not from the flow: yosys (read_slang, synth, dfflibmap and abc against sg13g2_stdcell_slow_1p08V_125C), then OpenROAD with a 3.2 ns clock, set_timing_derate -late 1.05 and -early 0.95, global placement, repair_design, repair_timing and detailed placement. The system clock inputs and the outputs read by the system side are false paths, as are paths from the reset synchroniser. In the first run of each pair the endpoints in the burst sequencer, the loop filter, the interpolator outputs and the CTLE table are left out, so that repair_timing works on these modules alone. The second run keeps them. The table gives the worst slack of each module's flops.

| Module | Before, own paths | Before, all paths | After |
|---|---|---|---|
| prbs7_checker | -6.53 ns | -6.53 ns | +0.05 ns |
| vote_counter | -0.45 ns | -0.75 ns | +0.22 ns |
| word_pair | -0.04 ns | -0.19 ns | +0.53 ns |
| word_input | +2.86 ns | +2.86 ns | +2.88 ns |
| register_block, without the CTLE table | +0.07 ns | +0.07 ns | +0.19 ns |
| code_override | none | none | +0.62 ns |
| system_inputs | none | none | +2.55 ns |

After the change both runs give the same figures for these modules. In the run with every path kept, the loop filter misses by 4.71 ns, the sequencer by 3.40 ns and the interpolator outputs by 0.50 ns. The CTLE table's endpoints miss by 2.98 ns. Their paths start at word_errors and run through the sequencer's calibration bookkeeping to table_write. Runs of earlier versions with other placements moved these modules' figures by up to 0.3 ns either way, so the checker's 0.05 ns is a thin margin. The logic grows from 86,800 um2 to 109,400 um2 of cells before placement.
