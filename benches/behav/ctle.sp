* ============================================================================
* benches/behav/ctle.sp : behavioural two-pole CTLE with eight codes
* ============================================================================
* H = (1 + k HP(s)) LP(s), HP a 10 GHz high-pass and LP a 20 GHz pole. The
* table of k gives 0 to 14.5 dB of boost at 5 GHz in steps near 2 dB.
.subckt ctle inp inn outp outn c0 c1 c2 ibias vcc vdd vss
Cinp  inp   vss  20f
Cinn  inn   vss  20f
Rib   ibias vss  10k

* code
Bcode code vss V = u(v(c0,vss) - 0.5 * v(vdd,vss)) + 2 * u(v(c1,vss) - 0.5 * v(vdd,vss)) + 4 * u(v(c2,vss) - 0.5 * v(vdd,vss))
Bk    k    vss V = pwl(v(code,vss), 0,0, 1,1.102, 2,2.057, 3,3.141, 4,4.433, 5,6.009, 6,7.955, 7,11.072)

* equaliser
Ein   a    vss inp inn 1
Chp   a    h    15.9f
Rhp   h    vss  1000
Bsum  s    vss V = v(a,vss) + v(k,vss) * v(h,vss)
Rlp   s    l    1000
Clp   l    vss  7.96f

* output at the CML data level, unity gain for small signals
Xout  l outp outn vcc vss bh_cml tail=6m load=100 scale=0.3 cout=20f
Iq    vcc  vss  4m
.ends
