* ============================================================================
* benches/behav/la.sp : behavioural three-stage limiting amplifier
* ============================================================================
.subckt la inp inn outp outn ibias vcc vss
Cinp  inp   vss  15f
Cinn  inn   vss  15f
Rib   ibias vss  10k
X1    inp inn x1 vss   bh_stage scale=0.1 tau=10p
X2    x1  vss x2 vss   bh_stage scale=0.3 tau=10p
Xout  x2 outp outn vcc vss bh_cml tail=2.8m load=100 scale=0.3 cout=20f
Iq    vcc  vss  15m
.ends
