# deser: capture edges and word timing

## 1. Design

The cell shifts d into a four-stage register on the rising edge of ck (1.25 GHz). Two flops retime wck on the same edge (wa, then wb), and the enable en is wa and not wb, high for one ck period in every word. The word register is four flops on the rising edge of ck, each behind a mux that takes the shift register bit while en is high and holds its own output otherwise. So q0..q3 load on the rising edge that ends the en period, change once a word, and hold for the rest of it. q0 holds the earliest of the four bits and q3 the latest.

Every flop in the cell and in wclk is clocked on the rising edge of the local clock, so each path between them has a whole ck period. wck needs only setup and hold to that edge at the deser, because it reaches no gate directly. The bit order of a word is fixed at power-up up to a rotation, like the rest of the stream map, because wclk has no reset.

## 2. Timing

The deser bench runs one cell with the real wclk and c2c converters, the other fifteen clock pins as their measured charge and 5 fF on each output. The word clock also carries the four interpolator code retiming banks (pi_ret) whole, with their codes held behind 100 ohm sources and their outputs into the interpolator's pin filters, so the word clock net holds every load it has in the slice. The table below gives the figures of the runs of 2026-12-21 (`signoff sim signoff/fanburst.toml deser --corner C --samples 0 -j 1` on commit adc97fd), each the worst over both ends of the temperature range at ss and ff. Delays are measured from the word clock's rising edge at the wclk output to the output crossings at vdd/2.

| Figure | tt | ss | ff |
|---|---|---|---|
| Output delay after wck rises, minimum | 1.516 ns | 1.472 ns (105 C) | 1.520 ns (105 C) |
| Output delay after wck rises, maximum | 1.523 ns | 1.503 ns (-5 C) | 1.531 ns (-5 C) |
| Setup to the next rising edge of wck | 1.677 ns | 1.696 ns | 1.669 ns |
| Hold after the rising edge of wck | 1.516 ns | 1.472 ns | 1.520 ns |
| wck at the wa flop, setup / hold to ck | 0.460 / 0.287 ns | 0.296 / 0.398 ns | 0.538 / 0.213 ns |
| en at the word register, setup / hold to ck | 0.520 / 0.265 ns | 0.375 / 0.384 ns | 0.587 / 0.192 ns |
| Loads per word | 1 | 1 | 1 |
| Charge of one bank's clock input over a rise, per volt | 8.96 fF | 8.61 fF | 9.41 fF |

Before the banks were added, the same bench gave delays of 1.535 to 1.542 ns at tt, 1.497 to 1.529 ns at ss and 1.535 to 1.544 ns at ff (reruns of commit 6bc7fea's bench on 2026-12-21). The heavier net makes the word clock cross later at the wclk output, while the outputs follow the bit clock, so every delay is now 14 to 25 ps shorter. The banks' clock inputs take less charge than the 10 fF a pin that the lane carries for them.

The logic must capture q0..q3 on the rising edge of wck. The outputs change near the falling edge of wck, so that edge must not be used. The logic's flow is constrained with an output delay of 1.472 ns minimum and 1.531 ns maximum after the rising edge of wck at the wclk output. The logic's own clock insertion delay adds to the setup margin and is taken from the hold margin.

The banks make the bench about three times as long: 159, 290 and 277 CPU seconds at tt, ss and ff, against 44, 115 and 123 without them.

## 3. Data window

In the deser bench the data and clock reach their converters with the data edges midway between the clock's rising edges. A scratch sweep of the deser bench deck (2026-12-20, 52 bits a point) moved the data stream against the clock, and the table below gives the result. Earlier data means a negative shift. Where the data edge crosses the capture instant of the first flop, the word alignment moves by one bit, and near that point bits are lost.

| Corner and temperature | Error-free shifts | Alignment moves between | Errors |
|---|---|---|---|
| ss, 105 C | every shift tried, -350 to +350 ps | -250 and -150 ps | none seen |
| ff, -5 C | -350 to -300 ps and -200 to +50 ps | -300 and -250 ps | 5 of 52 at -250 ps |

The nominal data edge therefore comes 0.15 to 0.25 ns (ss) or 0.25 to 0.30 ns (ff) after the first flop's capture instant, so hold is the short side of the window in this bench. In the slice the relation is set by the demux groups and their converters, and it must be checked for both groups there.
