# PI: sweep CPU time

The first bench held every code for two periods, and its three runs took
217 CPU seconds with 30 fF stand-in loads. With the real sampler and divider
cells as loads, one period of the bench costs about 1.1 CPU seconds at the
typical corner, of which the three load cells take 0.66 s and the interpolator
0.43 s. The run stops with a timestep too small in an input npn of the clock
receiver at a 10 ps largest step, so the 5 ps step is kept.

The sweep now holds a code for one period and changes the pins 150 ps ahead
of the previous code's edge, so the weights move just after that edge. Codes
where three or more weight bits change get two periods. Codes entered across
a quadrant get four, because the I sign reaches its switches about 700 ps
after the pins and the fixed unit waits for it. A sweep is then 173 periods
with the settling at code 0, and one corner takes about two CPU minutes, not
one.

The sweep has since moved to two-period holds that start after the measured edge, 277 periods in all (note PI: settled code sweep).
