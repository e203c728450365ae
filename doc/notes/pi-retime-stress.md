# PI: thin-oxide overstress in the code retiming bank

## 1. Failure

With the retiming bank in the stress bench's stream fixture, the first cut of pi_ret put 1.373 V across xret.xmw0dn at -5 C and 1.378 V across xret.xmck4n at 105 C at ff, against 1.32 V for any sg13_lv device (signoff sim signoff/fanburst.toml stress at ff, run lead-stress-ff). At ff vdd is 1.26 V, so a node may pass a rail by only 60 mV.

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

Two effects add up, as in the deserialiser (note deser and wclk: thin-oxide overstress at internal nodes). The code bits arrive with 10 to 15 ps edges (20 to 80 %) and change while the master is open. Through the channels of the 49 open master pass gates they pushed ckd up and ckb down by 0.1 V. Every inverter also kicks its output past the rail through its gate-drain capacitance before it switches. The kick is the gate-drain current times the resistance of the device that still holds the output, and both scale with width, so it depends only on the input edge rate. At ff it came to about 2.5 mV per V/ns of the input's steepest slope, for the keepers as for the 16-unit pin drivers, and the slave and driver nodes reached 27 to 28 V/ns.

## 3. Fix

The measures are listed below. The port list and the slice scaling are unchanged.

- Each code pin has a filter like the interpolator's own pin filters, an rppd of 6.7 k divided by m into a cap_cmim of 2 um by 2 um times m, so about 60 ps. Setup to the logic is half a word, so the filter costs no margin.
- The master pass gates are 0.15 um, the master forward inverter is minimum size and the master keeper is 1/2 um, so mb and mc only see slow edges.
- The slave keeper is 1/2 um and the slave inverter 0.3/0.45 um, so sb stays below 16 V/ns at ff. A 0.5/1 um keeper still let sb kick sc by 52 mV at -5 C.
- The first driver stage is 0.25/0.6 um, a fifth of the output stage, so so also stays below 16 V/ns and the outputs pass vdd by 35 mV at most into the bench's 20 fF loads.
- The word clock inverter is 1.5/3 um, which halves the wck pin load to about 5 fF and slows ckn.

The slower edges add about 90 ps from the falling word clock edge to the outputs at ff. The bank's own delay only moves the instant of the code change within the word, which the retimed transient of the pi bench covers at eight places.

## 4. Results

The table gives the largest voltage across any sg13_lv device of the bank (signoff sim signoff/fanburst.toml stress, run retstress-stress-ff and the tt and ss runs named, figures read from the bench's saved waveforms).

| Run | tt | ss | ff |
|---|---|---|---|
| stream steady, -5 C | TT_SM | SS_SM | 1.300 V |
| stream steady, 105 C | TT_SH | SS_SH | 1.295 V |
| stream power, -5 C | TT_PM | SS_PM | 1.281 V |
| stream power, 105 C | TT_PH | SS_PH | 1.290 V |

The margin at ff is 20 mV, the same as for the deserialiser, so a change that speeds up any edge in the bank must be checked on the stress bench at ff. The code edges of the bench's sources (a 20 ps ramp behind 200 ohm) are faster than a standard cell's through a routed bus. The kit's sg13g2_buf_1 gives 67 ps (20 to 80 %) into 23 fF at its fast corner, for example.
