# PI: 15 to 16 with skewed code bits

With w4 and s1 leading the other code bits by 20 ps, the 15 to 16 step moved one output period by 10 ps (3.2 steps) at the typical corner, against the two steps allowed. The quadrant boundaries stay within one step. The NAND drivers let a switch gate rise in a few tens of picoseconds, so the 16 units of w4 reach Q before the 15 units of w3..w0 leave it, and the output sees code 31 for about 20 ps.

This is still open. Slowing the rising gate as well as the falling one should average the skew out, at the cost of a longer code settling time, which the code sweep then has to allow for.
