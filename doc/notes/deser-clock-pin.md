# deser and wclk: local clocks stopped behind the pin filter

## 1. Failure

With the other fifteen deser ck pins given their measured charge, the deser bench at ss (2026-12-20, the cells with the 6 kohm rppd filter on the ck pin) gave no word clock edge at all. The bit clock from the c2c swung only from 0.27 to 1.03 V, the filtered node inside each cell from 0.35 to 0.94 V, and the local clocks ckd and ckb of deser and wclk stayed at the rails.

## 2. Cause

The charge taken by one deser ck pin over a full swing was 15 fF at ss, mostly the capacitance of the 0.5 x 12 um rppd resistor. Sixteen such pins and the wiring put about 300 fF on the bit clock net, more than twice what the c2c output was sized for. The earlier bench used 3 fF a pin, so it never showed this. Behind the filter, the first inverter (0.15/0.7 um) no longer crossed its threshold, and the weak cross-coupled pair held ckd and ckb.

## 3. Fix

The filter is removed from both cells. The pin now drives a 0.7/1.4 um inverter, and the matched split into ckd and ckb (an inverter against an always-on pass gate, then the 2/4 um drivers) follows that inverter, so the pin sees one gate of about 4 fF. The bit clock net is then about 140 fF. The deser and c2c benches measure the pin charge at every corner and temperature and use it for the fifteen cells they do not simulate.

The filter was there to slow sharp pin edges for the thin-oxide limit. The stress bench's stream fixture now drives the pin from a c2c. With the new input, the largest voltage across an sg13_lv device in that fixture at ff is 1.302 V at -5 C and 1.311 V at 105 C (steady runs of 2026-12-20, xdeser.xmenp at 105 C), against 1.32 V. The margin is small, so a change that speeds up any internal edge must be checked there at ff.
