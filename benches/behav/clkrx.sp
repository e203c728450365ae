* ============================================================================
* benches/behav/clkrx.sp : behavioural clock receiver
* ============================================================================
.subckt clkrx ckp ckn outp outn ibias vcc vss
Rtp   ckp   tap  50
Rtn   ckn   tap  50
Ctap  tap   vss  2p
Cckp  ckp   vss  20f
Cckn  ckn   vss  20f
Rib   ibias vss  10k
X1    ckp ckn x1 vss   bh_stage scale=0.1 tau=8p
Xout  x1 outp outn vcc vss bh_cml tail=2.8m load=100 scale=0.3 cout=15f
Iq    vcc  vss  0.2m
.ends
