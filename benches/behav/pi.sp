* ============================================================================
* benches/behav/pi.sp : behavioural I/Q phase interpolator
* ============================================================================
* A set weight bit steers its unit to Q, the fixed unit goes to Q when s0
* is set, I is inverted when s1 xor s0 and Q when s1. A higher code gives a
* later edge.
.subckt pi ip in qp qn outp outn s0 s1 w0 w1 w2 w3 w4 ibias vcc vdd vss
Cip   ip    vss  15f
Cin   in    vss  15f
Cqp   qp    vss  15f
Cqn   qn    vss  15f
Rib   ibias vss  10k

* code decode
Bh    half  vss  V = 0.5 * v(vdd,vss)
Bs0   b0    vss  V = u(v(s0,half))
Bs1   b1    vss  V = u(v(s1,half))
Bq    uq    vss  V = (u(v(w0,half)) + 2 * u(v(w1,half)) + 4 * u(v(w2,half)) + 8 * u(v(w3,half)) + 16 * u(v(w4,half)) + v(b0,vss)) / 32
Bci   ci    vss  V = (1 - 2 * abs(v(b1,vss) - v(b0,vss))) * (1 - v(uq,vss))
Bcq   cq    vss  V = (1 - 2 * v(b1,vss)) * v(uq,vss)

* edge shaping and summing
Ei    ia    vss  ip in 1
Ri    ia    ib   1000
Ci    ib    vss  40f
Eq    qa    vss  qp qn 1
Rq    qa    qb   1000
Cq    qb    vss  40f
Bmix  mix   vss  V = v(ci,vss) * v(ib,vss) + v(cq,vss) * v(qb,vss)

Xout  mix outp outn vcc vss bh_clk scale=0.03 rout=30 cout=10f
Iq    vcc  vss  7m
.ends
