# deser: capture edges and word timing

## 1. Design

The cell shifts d into a four-stage register on the rising edge of ck (1.25 GHz). Two flops retime wck on the same edge (wa, then wb). The load clock lck is high while ck is low, wa is high and wb is low, which happens once every four ck periods. The four word latches are transparent while lck is high, so q0..q3 load on the falling ck edge half a period after a shift, and hold for the rest of the word. q0 holds the earliest of the four bits and q3 the latest.

## 2. Timing

Counting ck rising edges from the first one after wck rises (edge 0), the load follows the falling edge between edges 1 and 2. The table below gives the resulting timing at the deser pins.

| Event | Time |
|---|---|
| wck rises | shortly after edge 0, set by wclk and its load |
| wa rises, wb still low | just after edge 1 |
| lck high | the ck low phase between edges 1 and 2 |
| q0..q3 change | 1.00 to 1.03 ns after wck rises (deser bench, ff) |
| next change of q0..q3 | one word (3.2 ns) later |

The logic must read q on the rising edge of wck. That leaves about 2 ns of setup and 1.1 ns of hold, from which the logic's own clock insertion delay is taken. The falling edge of wck comes too soon after q changes and must not be used.

wck needs only setup and hold to the ck rising edge at the deser, because it reaches no gate directly. The bit order of a word is fixed at power-up up to a rotation, like the rest of the stream map, because wclk has no reset.

## 3. Data window

In the deser bench the data and clock reach their converters with the data edges midway between ck rising edges. With an earlier version of the cell, d changed about 130 to 155 ps after the internal shift edge at ss, so most of the margin lay on the setup side. A scratch phase sweep at tt with 52 bits was error-free with the data moved from 200 ps earlier to 370 ps later than that position and failed at 250 ps earlier. This sweep was run on that earlier version and has not been repeated on the present pass-gate flops.
