# Reset test blind to internal flops

## 1. Failure

The reset test sampled the outputs once, half a cycle after reset, when only output flops show. An internal flop without a reset was not seen there, because its unknown value reaches an output only later or only through a register read.

## 2. Fix

The reset test (tb/reset_tb.sv) drives the deser bus to 0 and counts unknown output bits on every clock edge from the release of reset. It pulses burst_start for two word clocks, reads every register address through the port, then writes and reads back each one, and counts over at least 64 cycles and the whole walk (3,467 edges). A handshake that gets no acknowledge stops the bench.

The planted fault tests/faults/logic_missing_reset.patch removes the reset of the PRBS7 error count. The count stays unknown until a port write clears it, and only a register read shows it. On a copy of the tree with the patch applied (`python3 benches/logic.py`, 2026-12-21), the new test gave the counts below against the single-sample test of the earlier tree, run on the same patched RTL.

| Test | reset_unknowns |
|---|---|
| Single sample half a cycle after reset | 0 |
| Every edge with the register walk | 576 |

The unpatched RTL gives 0 in both.
