* ============================================================================
* benches/behav/sampler.sp : behavioural master-slave flip-flop
* ============================================================================
* The master tracks while the clock is low, so the decision falls at the
* rising edge of ckp - ckn.
.subckt sampler dp dn ckp ckn qp qn ibias vcc vss
Cdp   dp    vss  15f
Cdn   dn    vss  15f
Cckp  ckp   vss  15f
Cckn  ckn   vss  15f
Rib   ibias vss  10k
Blow  low   vss  V = 0.5 * (1 - tanh(v(ckp,ckn) / 0.03))
Bhigh high  vss  V = 0.5 * (1 + tanh(v(ckp,ckn) / 0.03))
Xm    dp dn low  m vss   bh_latch scale=0.01 tau=4p
Xs    m vss high s vss   bh_latch scale=0.2 tau=4p
Xout  s qp qn vcc vss    bh_cml tail=2.8m load=100 scale=0.2 cout=10f
Iq    vcc  vss  0.3m
.ends
