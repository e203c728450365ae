# PI: thin-oxide overstress in the code retiming bank

## 1. Failure

With the retiming bank in the stress bench's stream fixture, the first cut of pi_ret put 1.373 V across xret.xmw0dn at -5 C and 1.378 V across xret.xmck4n at 105 C at ff, against 1.32 V for any sg13_lv device (signoff sim signoff/fanburst.toml stress at ff, 2026-12-21, before the fix). At ff vdd is 1.26 V, so a node may pass a rail by only 60 mV.

## 2. Cause

Scratch reruns of the same stream decks gave the largest excursion of each bank node past its rail. The table below lists the worst nodes at ff.

| Node | Past the rail, -5 C | Past the rail, 105 C | Edge that drives it |
|---|---|---|---|
| ckd | +111 mV | +118 mV | rising code edge through the open master pass gates |
| ckb | -77 mV | -89 mV | falling code edge through the open master pass gates |
| master keeper output (mc) | +90 mV | +78 mV | master inverter output (mb) |
| master inverter output (mb) | +72 mV | +67 mV | master node (ma) |
| w4 and s1 outputs | +66 mV | +52 mV | driver input (so) |
| slave keeper output (sc) | +50 mV | +40 mV | slave inverter output (sb) |

Two effects add up, as in the deserialiser (note deser and wclk: thin-oxide overstress at internal nodes). The code bits arrive with 10 to 15 ps edges (20 to 80 %) and change while the master is open. Through the channels of the 49 open master pass gates they pushed ckd up and ckb down by 0.1 V. Every inverter also kicks its output past the rail through its gate-drain capacitance before it switches. The kick is the gate-drain current times the resistance of the device that still holds the output, and both scale with width, so it depends only on the input edge rate. The outputs of the first cut passed vdd by 60 to 62 mV on the interpolator's own pin filters as well (scratch run of the bank at ff), so the bench's 20 fF loads do not cause the output kick. At ff the kick came to about 2.5 mV per V/ns of the input's steepest slope, for the keepers as for the 16-unit pin drivers, and the slave and driver nodes reached 27 to 28 V/ns.

## 3. Fix

The measures are listed below. The port list and the slice scaling are unchanged.

- Each code pin has a filter like the interpolator's own pin filters, an rppd of 6.7 k divided by m into a cap_cmim of 2 um by 2 um times m, so about 60 ps. Setup to the logic is half a word, so the filter costs no margin.
- The master pass gates are 0.15 um, the master forward inverter is minimum size and the master keeper is 1/2 um, so mb and mc only see slow edges.
- The slave keeper is 1/2 um and the slave inverter 0.3/0.465 um, so sb stays below 16 V/ns at ff. A 0.5/1 um keeper still let sb kick sc by 52 mV at -5 C.
- The first driver stage is 0.25/0.6 um, a fifth of the output stage, so its output (so) also stays below 16 V/ns and the outputs pass vdd by 35 mV at most into the bench's 20 fF loads.
- The word clock inverter is 1.5/3 um, which halves the wck pin load to about 5 fF and slows ckn.

The slower edges add 85 ps at ff, 117 ps at tt and 166 ps at ss from the falling word clock edge to the outputs. The bank's own delay only moves the instant of the code change within the word, which the retimed transient of the pi bench covers at eight places.

The slave inverter is now the slowest stage, so its n to p ratio sets the balance of rising and falling outputs. With the first cut's ratio at the new size (0.3/0.45 um), rising outputs left 5.3 ps after falling ones at ss and the carries of the pi bench spread by 13.2 ps. At 0.3/0.5 um falling outputs were 11.4 ps late, and 0.465 um brings the two directions within 2 ps at tt, ss and ff (scratch runs of the bank on the interpolator's pin filters, 2026-12-21).

## 4. Results

The table gives the largest voltage across any sg13_lv device of the bank (signoff sim signoff/fanburst.toml stress --schematic, runs retstress-stress-tt, -ss and -ff, figures read from the bench's saved waveforms).

| Run | tt, 27 C | ss, -5 C | ss, 105 C | ff, -5 C | ff, 105 C |
|---|---|---|---|---|---|
| stream steady | 1.243 V | 1.210 V | 1.183 V | 1.301 V | 1.296 V |
| stream power | 1.225 V | 1.192 V | 1.140 V | 1.261 V | 1.290 V |

On the same interpolator netlists as before, the pi bench's retimed transient gave 0.788, 1.563 and 0.640 codes and a bank output spread of 7.10, 8.40 and 4.27 ps at tt, ss and ff, against 0.643, 1.319 and 0.514 codes and 6.39, 7.26 and 4.74 ps with the first cut (note PI: code retiming bank, section 4).

The margin at ff is 19 mV, about that of the deserialiser, so a change that speeds up any edge in the bank must be checked on the stress bench at ff. The code edges of the bench's sources (a 20 ps ramp behind 200 ohm) are faster than a standard cell's through a routed bus. The kit's sg13g2_buf_1 gives 67 ps (20 to 80 %) into 23 fF at its fast corner, for example.
