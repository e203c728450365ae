* ============================================================================
* benches/behav/divider.sp : behavioural divide-by-two and retimer
* ============================================================================
.subckt divider cap can cbp cbn oap oan obp obn ocp ocn ibias vcc vss
Ccap  cap   vss  15f
Ccan  can   vss  15f
Ccbp  cbp   vss  15f
Ccbn  cbn   vss  15f
Rib   ibias vss  10k
Balow alow  vss  V = 0.5 * (1 - tanh(v(cap,can) / 0.03))
Bahi  ahigh vss  V = 0.5 * (1 + tanh(v(cap,can) / 0.03))
Bblow blow  vss  V = 0.5 * (1 - tanh(v(cbp,cbn) / 0.03))
Bbhi  bhigh vss  V = 0.5 * (1 + tanh(v(cbp,cbn) / 0.03))

* divide by two
Xm1   vss s1 alow  m1 vss  bh_latch scale=0.2 offset=0.01
Xs1   m1 vss ahigh s1 vss  bh_latch scale=0.2

* retimer
Xm2   s1 vss blow  m2 vss  bh_latch scale=0.2
Xs2   m2 vss bhigh s2 vss  bh_latch scale=0.2

Xoa   s1 oap oan vcc vss   bh_cml tail=2.8m load=100
Xob   s1 obp obn vcc vss   bh_clk
Xoc   s2 ocp ocn vcc vss   bh_clk
Iq    vcc  vss  2m
.ends
