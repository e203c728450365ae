* ============================================================================
* benches/behav/deser.sp : behavioural CMOS 1:4 deserialiser
* ============================================================================
* The shift register moves on the rising edge of ck. The parallel register
* is open during the low half of the ck period in which wck has just risen,
* and q0 holds the earliest of the four bits.
.subckt deser d ck wck q0 q1 q2 q3 vdd vss
Cd    d     vss  2f
Cck   ck    vss  3f
Cwck  wck   vss  3f
Bh    half  vss  V = 0.5 * v(vdd,vss)
Blow  low   vss  V = 0.5 * (1 - tanh(v(ck,half) / 0.05))
Bhigh high  vss  V = 0.5 * (1 + tanh(v(ck,half) / 0.05))

* shift register
Xm0   d half low   m0 vss  bh_latch scale=0.1
Xs0   m0 vss high  s0 vss  bh_latch scale=0.2
Xm1   s0 vss low   m1 vss  bh_latch scale=0.2
Xs1   m1 vss high  s1 vss  bh_latch scale=0.2
Xm2   s1 vss low   m2 vss  bh_latch scale=0.2
Xs2   m2 vss high  s2 vss  bh_latch scale=0.2
Xm3   s2 vss low   m3 vss  bh_latch scale=0.2
Xs3   m3 vss high  s3 vss  bh_latch scale=0.2

* load enable: wck high and not yet seen high at the last rising edge
Xmw   wck half low  mw vss bh_latch scale=0.1
Xsw   mw vss high   sw vss bh_latch scale=0.2
Ben   load  vss  V = v(low,vss) * 0.5 * (1 + tanh(v(wck,half) / 0.05)) * 0.5 * (1 - tanh(v(sw,vss) / 0.2))

* parallel register
Xp0   s3 vss load  p0 vss  bh_latch scale=0.2
Xp1   s2 vss load  p1 vss  bh_latch scale=0.2
Xp2   s1 vss load  p2 vss  bh_latch scale=0.2
Xp3   s0 vss load  p3 vss  bh_latch scale=0.2
Xo0   p0 q0 vdd vss        bh_cmos
Xo1   p1 q1 vdd vss        bh_cmos
Xo2   p2 q2 vdd vss        bh_cmos
Xo3   p3 q3 vdd vss        bh_cmos
.ends
