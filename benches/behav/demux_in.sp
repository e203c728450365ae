* ============================================================================
* benches/behav/demux_in.sp : behavioural demultiplexer input load
* ============================================================================
.subckt demux_in dp dn ibias vcc vss
Cdp   dp    vss  10f
Cdn   dn    vss  10f
Rib   ibias vss  10k
Iq    vcc   vss  0.6m
.ends
