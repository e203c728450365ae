* ============================================================================
* benches/behav/c2c.sp : behavioural CML-to-CMOS converter
* ============================================================================
.subckt c2c inp inn out ibias vcc vdd vss
Cinp  inp   vss  8f
Cinn  inn   vss  8f
Rib   ibias vss  10k
X1    inp inn x vss        bh_stage scale=0.05 tau=10p
Xout  x out vdd vss        bh_cmos rout=200 cout=5f
Iq    vcc   vss  0.5m
.ends
