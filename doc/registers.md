# Logic registers

## 1. Port

The register port belongs to the line card's system clock and crosses into the word-clock domain through a four-phase handshake. The system side sets reg_address, reg_write and reg_write_data, raises reg_request and holds all four until reg_acknowledge rises, about four word clocks later. A read returns reg_read_data at that point. The system side then lowers reg_request and raises it again only after reg_acknowledge has fallen. burst_start is taken on its rising edge after two synchroniser stages, so it must be held high for at least two word clocks and rise at least three word clocks (9.6 ns) before the burst's first bit reaches the samplers. reset is asserted asynchronously and released through two word-clock stages.

## 2. Register map

Every field below is read back at its address. A write outside a field's allowed range is stored as the nearest allowed value. Times are counted in 3.2 ns words of 32 UI.

| Address | Field | Bits | Reset | Allowed | Meaning |
|---|---|---|---|---|---|
| 0x00 | channel | 3:0 | 0 | 0 to 15 | channel whose CTLE code the next burst uses |
| 0x01 | calibrate | 0 | 0 | 0, 1 | calibrate the CTLE at the next burst |
| 0x01 | override | 1 | 0 | 0, 1 | drive c from override_code |
| 0x02 | decimation | 2:0 | 2 | 2 | words summed for one tracking decision |
| 0x03 | timeout | 9:0 | 24 | 0 to 1023 | words allowed for burst detection |
| 0x04 | detect_min | 6:0 | 52 | 0 to 127 | transitions in 64 bits that detect a burst |
| 0x05 | settle | 3:0 | 7 | 7 | words a search step waits after a code load |
| 0x07 | integral_gain | 3:0 | 12 | 0 to 15 | step of the frequency term at each decision, in 1/1024 of a code a word |
| 0x08 | override_code | 6:0 | 0 | 0 to 127 | code that c moves to in steps of 8 codes when override is set |
| 0x09 | f | 6:0 | 0 | 0 to 127 | data offset of the data interpolators against the edge interpolators |
| 0x0A | cal_width | 5:0 | 8 | 0 to 63 | smallest error-free offset range that calibration accepts |
| 0x0B | cal_words | 3:0 | 2 | 1 to 15 | checked words at each offset during calibration |
| 0x20 to 0x2F | CTLE table | 2:0 | 0 | 0 to 7 | CTLE code of each channel |

Decimation and settle are limited to one value each because the link model's lock rows hold at these settings only. In the model bench at tt, ss and ff (runs of 2026-12-22) decimation 2 with settle 7 locks within 1,920 UI from 1,000 starts a channel with no failed start. In loop trial runs on the twin with 200 starts a channel at each corner (2026-12-22, doc/notes/model-lock-settings.md), a settle of 8 and a decimation of 4 reach 2,048 UI, a decimation of 3 locks within 1,984 UI but leaves one start at ss 0.176 UI from eye centre, and a decimation of 1 leaves 36 to 68 starts a channel above 0.15 UI. A settle below 7 would vote on words sampled partly on the old code.

The acquisition time-out ends a burst that has not locked within timeout + 64 words of the burst start, so a burst that goes silent after its preamble times out. A burst is detected once 64 bits of two words hold detect_min transitions, so it must open with a 1010 preamble that fills them. A burst that opens with 16 bits of 1010 and then PRBS7 is not detected and times out. The lock rows run with a 512-bit 1010 preamble.

## 3. Status

The read-only registers below report the loop.

| Address | Bits | Content |
|---|---|---|
| 0x0C | 0 | locked |
| 0x0C | 1 | timed out |
| 0x0C | 2 | calibration failed |
| 0x0C | 6:4 | sequencer state (0 idle, 1 detect, 2 search, 3 track, 4 sweep, 5 time-out, 6 failed) |
| 0x0D | 15:0 | PRBS7 error count, counted only while the checker is in sync; a write clears it |
| 0x0E | 3:0 | loop latency in words (5) |
| 0x0F | 6:0 | loop code c |
| 0x10 | 11:0 | frequency term, two's complement |
| 0x30 to 0x37 | 5:0 | error-free offset range of each CTLE code in the last calibration |
