# deser: capture edges and word timing

## 1. Design

The cell shifts d into a four-stage register on the rising edge of ck (1.25 GHz). Two flops retime wck on the same edge (wa, then wb), and the enable en is wa and not wb, high for one ck period in every word. The word register is four flops on the rising edge of ck, each behind a mux that takes the shift register bit while en is high and holds its own output otherwise. So q0..q3 load on the rising edge that ends the en period, change once a word, and hold for the rest of it. q0 holds the earliest of the four bits and q3 the latest.

Every flop in the cell and in wclk is clocked on the rising edge of the local clock, so each path between them has a whole ck period. wck needs only setup and hold to that edge at the deser, because it reaches no gate directly. The bit order of a word is fixed at power-up up to a rotation, like the rest of the stream map, because wclk has no reset.

## 2. Timing

The deser bench runs one cell with the real wclk and c2c converters, the other fifteen clock pins as their measured charge and 5 fF on each output. The table below gives the figures of the 2026-12-20 runs (`signoff sim signoff/fanburst.toml deser`), each the worst over both ends of the temperature range. Delays are measured from the word clock's rising edge at the wclk output to the output crossings at vdd/2.

| Figure | tt | ss | ff |
|---|---|---|---|
| Output delay after wck rises, minimum | 1.535 ns | 1.497 ns | 1.535 ns |
| Output delay after wck rises, maximum | 1.542 ns | 1.530 ns | 1.544 ns |
| Setup to the next rising edge of wck | 1.658 ns | 1.670 ns | 1.656 ns |
| Hold after the rising edge of wck | 1.535 ns | 1.497 ns | 1.535 ns |
| wck at the wa flop, setup / hold to ck | 0.477 / 0.267 ns | 0.321 / 0.373 ns | 0.557 / 0.200 ns |
| en at the word register, setup / hold to ck | 0.521 / 0.270 ns | 0.387 / 0.383 ns | 0.590 / 0.200 ns |
| Loads per word | 1 | 1 | 1 |

The logic must capture q0..q3 on the rising edge of wck. The outputs change near the falling edge of wck, so that edge must not be used. The logic's flow is constrained with an output delay of 1.497 ns minimum and 1.544 ns maximum after the rising edge of wck at the wclk output. The logic's own clock insertion delay adds to the setup margin and is taken from the hold margin.

## 3. Data window

In the deser bench the data and clock reach their converters with the data edges midway between the clock's rising edges. A scratch sweep of the deser bench deck (2026-12-20, 52 bits a point) moved the data stream against the clock, and the table below gives the result. Earlier data means a negative shift. Where the data edge crosses the capture instant of the first flop, the word alignment moves by one bit, and near that point bits are lost.

| Corner and temperature | Error-free shifts | Alignment moves between | Errors |
|---|---|---|---|
| ss, 105 C | every shift tried, -350 to +350 ps | -250 and -150 ps | none seen |
| ff, -5 C | -350 to -300 ps and -200 to +50 ps | -300 and -250 ps | 5 of 52 at -250 ps |

The nominal data edge therefore comes 0.15 to 0.25 ns (ss) or 0.25 to 0.30 ns (ff) after the first flop's capture instant, so hold is the short side of the window in this bench. In the slice the relation is set by the demux groups and their converters, and it must be checked for both groups there.
