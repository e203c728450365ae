# deser and wclk: thin-oxide overstress at internal nodes

## 1. Failure

The stress bench found 1.418 V across xdeser.xmsh0fq and 1.420 V across xwclk.xmjbfq at tt, against 1.32 V for any sg13_lv device. The same fixtures gave 1.47 V and 1.48 V at ff in a scratch run. At ff vdd is 1.26 V, so an internal node may pass a rail by only 60 mV.

## 2. Cause

Two effects added up. In the C2MOS flops the node between the data device and the clock device was left floating at the rail whenever both were off. The charge of the device that turned off last then lifted it about 0.2 V past the rail, and the device beside it saw the supply plus that step. Every inverter also overshoots its output through its gate-drain capacitance when its input edge is fast. At ff a 20 ps input edge gave 60 to 90 mV, and the pin inputs, the local clock drivers and the lightly loaded C2MOS outputs all had edges that fast.

## 3. Fix

Both cells now use master-slave pass-gate flops with static keepers, so no stacked node is left. The measures are listed below.

- The ck pin is filtered by 6 kohm of rppd. ckd comes from two inverters and ckb from a pass gate and an inverter, and a weak cross-coupled pair joins the two. The skew stays within 3 ps at ss and ff. A skew of 25 ps, seen on an early cut, let both pass gates at a storage node turn off at once and kicked the node 0.1 V past vdd.
- The forward inverters of each flop are minimum size and the keepers are 1/2 um, so every flop node is a weak stage driving a heavy gate and its edges stay slow.
- The word enable is a pass gate selected by wa, and lck and lckb are muxes that pass ckb and ckd, with minimum-width hold devices.
- A series resistor on d made the trapezoidal rule fail at ff during power-up, so d and wck go straight to the first pass gate, whose own resistance slows the edge enough.

## 4. Results

The table gives the largest voltage across any sg13_lv device of each fixture (signoff sim signoff/fanburst.toml stress, each corner, steady and power-up runs).

| Cell | tt | ss | ff |
|---|---|---|---|
| deser | 1.259 V | 1.209 V | 1.303 V |
| wclk | 1.238 V | 1.181 V | 1.298 V |
| c2c (unchanged) | 1.233 V | 1.172 V | 1.290 V |

The margin at ff is about 20 mV, so a change that speeds up any internal edge must be checked on the stress bench at ff. The deser bench is error-free at tt, ss and ff (148 bits each), with 0.19 mW for the deser and 0.17 mW for wclk at tt. The clock converter gives a duty cycle of 44.0 % (ff), 48.1 % (tt) and 54.1 % (ss) with sixteen deser cells and wclk on its output.
