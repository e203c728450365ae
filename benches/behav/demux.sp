* ============================================================================
* benches/behav/demux.sp : behavioural CML 1:2 demultiplexer
* ============================================================================
* Both outputs change at the clock's rising edge. q0 holds the bit taken at
* the falling edge before it, q1 the bit taken at the rising edge.
.subckt demux dp dn ckp ckn q0p q0n q1p q1n ibias vcc vss
Cdp   dp    vss  10f
Cdn   dn    vss  10f
Cckp  ckp   vss  10f
Cckn  ckn   vss  10f
Rib   ibias vss  10k
Blow  low   vss  V = 0.5 * (1 - tanh(v(ckp,ckn) / 0.03))
Bhigh high  vss  V = 0.5 * (1 + tanh(v(ckp,ckn) / 0.03))
X1    dp dn high l1 vss    bh_latch scale=0.03
X2    l1 vss low l2 vss    bh_latch scale=0.2
X3    l2 vss high l3 vss   bh_latch scale=0.2
X4    dp dn low l4 vss     bh_latch scale=0.03
X5    l4 vss high l5 vss   bh_latch scale=0.2
Xq0   l3 q0p q0n vcc vss   bh_cml tail=2.8m load=100
Xq1   l5 q1p q1n vcc vss   bh_cml tail=2.8m load=100
.ends
