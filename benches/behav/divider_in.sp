* ============================================================================
* benches/behav/divider_in.sp : behavioural dummy divider clock inputs
* ============================================================================
.subckt divider_in cap can cbp cbn ibias vcc vss
Ccap  cap   vss  15f
Ccan  can   vss  15f
Ccbp  cbp   vss  15f
Ccbn  cbn   vss  15f
Iq    vcc   vss  1.4m
.ends
