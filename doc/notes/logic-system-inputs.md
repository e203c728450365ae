# System clock inputs and the register port

## 1. Failure

burst_start, reset and the register port come from the line card's system clock, but the logic took them straight into flops of the word-clock domain. The port took an access at every edge where word_clock_out rose, so the system side had to run on the recovered clock. The PRBS7 error count ran before the checker was in sync and added 32 errors for every 64-bit word of the 1010 preamble. A code override replaced c on pi_e0 in one edge, and pi_e0 clocks the divider, so a 64-code jump shortens one 400 ps divider period to about 200 ps (design review, Review of the drawn interpolator, the logic and the plan changes, finding D20).

## 2. Fix

Each input crosses through a synchroniser of two flops in system_inputs.sv. The reset is asserted asynchronously and released through two flops (reset_synchroniser.sv), and every other flop takes the released reset synchronously. burst_start is taken on its rising edge after the synchroniser, so the sequencer sees it two word clocks later than before (START_WORDS in the twin). The register port is a four-phase handshake on reg_request and reg_acknowledge. The system side holds reg_address, reg_write and reg_write_data from raising reg_request until it sees reg_acknowledge high, and reads reg_read_data then. The rising edge of the synchronised request is decoded into write strobes, and the write and the read data load on the next edge, when reg_acknowledge rises. An access takes four word clocks from reg_request to reg_acknowledge.

The table below lists the ports of the crossing.

| Port | Direction | Crossing |
|---|---|---|
| reset | in | asynchronous assert, release through two flops |
| burst_start | in | two flops, rising edge taken, held high and low two word clocks each |
| reg_request | in | two flops, rising edge takes one access |
| reg_address, reg_write, reg_write_data | in | held by the system side, not synchronised |
| reg_acknowledge | out | flop, rises as the access loads |
| reg_read_data | out | loaded with the access, held until the next |

The error count adds only words that the checker compared with its own PRBS7 run, so a preamble or a word before sync adds nothing. A code override moves a held code from c to override_code and back in steps of at most 8 codes (SEARCH_FIRST) every second edge, the short way round the 128 codes, and hands back to c once the two are equal (code_override.sv).

## 3. Cost

The synchroniser delays the start of detection by two word clocks (64 UI), and the detection threshold's new reset value (52 transitions in 64 bits, against 32) delays it further where the preamble reaches the samplers weakly. The logic bench locked as listed below. The first column is the bench before the change (`signoff sim signoff/fanburst.toml logic`, 2026-12-21), the others are `python3 tb/simulate.py` runs of the same day. The middle column is the new RTL with detect_min's reset value set back to 32, run once to separate the two causes.

| Case | Before | Synchronisers, detect_min 32 | Synchronisers, detect_min 52 |
|---|---|---|---|
| lock_short_channel | 1,568 UI | 1,568 UI | 1,600 UI |
| lock_long_channel | 1,600 UI | not run | 1,600 UI |
| tracking_200_ppm | 1,856 UI | not run | 1,888 UI |
| start_in_crossing_window | 1,888 UI | 1,920 UI | 1,984 UI |

The crossing-window start now locks 16 UI inside the 2,000 UI limit. The link model's run_burst still asserts burst_start one word before the burst, so the model's lock rows carry the same two words.
