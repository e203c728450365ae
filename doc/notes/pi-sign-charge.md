# PI: sign switch charge at quadrant boundaries

At the 31 to 32 boundary the first output edge after the code change came 10 ps early, and the phase took about 1 ns to settle. The 32 um sign switches swing their gates across the full 1.2 V while the bus is empty, and their gate charge went straight through the idle I+ and I- pairs, which sit on opposite sides of the summing node.

A half-size dummy on each cascode emitter, gated by the opposite sign, now absorbs that charge. With the present decode, whose sign gates swing from 0.55 VDD, the largest period move after the 31 to 32 change in the pi bench's skew run at the typical corner is the code's own step, 1.2 steps, about 1.2 ns after the pins.
