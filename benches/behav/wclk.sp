* ============================================================================
* benches/behav/wclk.sp : behavioural divide-by-four word clock
* ============================================================================
* Two-stage Johnson counter on the rising edge of ck.
.subckt wclk ck wck vdd vss
Cck   ck    vss  3f
Bh    half  vss  V = 0.5 * v(vdd,vss)
Blow  low   vss  V = 0.5 * (1 - tanh(v(ck,half) / 0.05))
Bhigh high  vss  V = 0.5 * (1 + tanh(v(ck,half) / 0.05))
Xma   vss b low   ma vss   bh_latch scale=0.2 offset=0.01
Xsa   ma vss high a vss    bh_latch scale=0.2
Xmb   a vss low   mb vss   bh_latch scale=0.2
Xsb   mb vss high b vss    bh_latch scale=0.2
Xout  b wck vdd vss        bh_cmos rout=100 cout=5f
.ends
