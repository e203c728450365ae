* ============================================================================
* benches/behav/demux_clock_in.sp : behavioural demultiplexer clock inputs
* ============================================================================
.subckt demux_clock_in ckp ckn ibias vcc vss
Cckp  ckp   vss  10f
Cckn  ckn   vss  10f
Iq    vcc   vss  1.75m
.ends
