# PI: 15 to 16 with skewed code bits

With w4 and s1 leading the other code bits by 20 ps, the 15 to 16 step moved
one output period by 10 ps (3.2 steps) at the typical corner, against the two
steps allowed. The NAND drivers let a switch gate rise in a few tens of
picoseconds, so the 16 units of w4 reached Q before the 15 units of w3..w0
left it, and the output saw code 31 for about 20 ps.

Every switch gate now ramps through an rppd divider and cap_cmim with a time
constant near 150 ps, in both directions, so a 20 ps skew moves only a small
part of the units at any moment. The bits must then cross at the same time
themselves. Each weight bit is a scaled copy of bit 0, and bit 0 and the
fixed unit have 10% less divider resistance and half the gate cap_cmim,
because their small devices carry relatively more parasitic capacitance. The
five weight bits cross within 7 ps of each other at tt and ss, in both
directions.

The skew run must hold the code before each case for five periods. With two,
the large code jump into the case had not settled, and the run reported 3.6
steps that came from the bench. The window after each case is five periods
long, because at 31 to 32 and 95 to 96 the output moves only about 1.2 ns
after the pins.
