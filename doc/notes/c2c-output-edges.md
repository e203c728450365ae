# c2c: slow output edges into the bit clock net

The first cut had a 100 uA tail and two output inverters (0.5/1 um, then 2/4 um). In a scratch deck with a 170 fF lumped load, standing for the bit clock net, it did not reach 80 % of vdd at ss, and its duty cycle ran from 41 % (ss) to 58 % (ff) on a 250 mV input swing. The mirror output and the last inverter were both too slow, so any difference between rise and fall delay became a large share of the 800 ps period.

The tail was raised to 150 uA and the buffer became a taper of three (0.5/1, 1.5/3 and 4/8 um). The clock converter then gave 45.6 % (ff), 49.4 % (tt) and 54.2 % (ss) with sixteen deser cells and wclk on its output (signoff sim signoff/fanburst.toml c2c, each corner).
