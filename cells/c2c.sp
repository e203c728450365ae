* ============================================================================
* cells/c2c.sp : CML to 1.2 V CMOS converter
* ============================================================================
.subckt c2c inp inn out ibias vcc vdd vss

* input followers
XQ1   vcc   inp   ep    vss  npn13G2 Nx=1                            $ about 55 uA into the divider
XQ2   vcc   inn   en    vss  npn13G2 Nx=1

* level shift
* The dividers put the pair gates at 0.6 of the follower output, near 0.95 V.
* They also hold every gate under 1.2 V with vdd absent, so no sg13_lv device
* sees more than 1.32 V at power-up.
XR1   ep    ap    vss  rppd w=0.5u l=22u                            $ 11.6 k
XR2   ap    vss   vss  rppd w=0.5u l=33u                            $ 17.4 k, ratio 0.6
XR3   en    an    vss  rppd w=0.5u l=22u
XR4   an    vss   vss  rppd w=0.5u l=33u
XCap  ap    vss   cparasitic c=2f
XCan  an    vss   cparasitic c=2f

* tail mirror
XM1   ibias ibias vss   vss  sg13_lv_nmos w=1u   l=0.5u  ng=1        $ pin near 0.7 V at 50 uA
XM2   tail  ibias vss   vss  sg13_lv_nmos w=3u   l=0.5u  ng=3        $ 150 uA tail

* input pair, mirror load
XM3   o1    an    tail  vss  sg13_lv_nmos w=2u   l=0.13u ng=2        $ steers the tail on 300 mVppd
XM4   o2    ap    tail  vss  sg13_lv_nmos w=2u   l=0.13u ng=2
XM5   o1    o1    vdd   vdd  sg13_lv_pmos w=3u   l=0.13u ng=2        $ keeps o1 near 0.55 V, pair saturated
XM6   o2    o1    vdd   vdd  sg13_lv_pmos w=3u   l=0.13u ng=2
XCo2  o2    vss   cparasitic c=1f

* output buffer
XM7   o3    o2    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1        $ light load on o2
XM8   o3    o2    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XM9   o4    o3    vss   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1        $ taper of three
XM10  o4    o3    vdd   vdd  sg13_lv_pmos w=3u   l=0.13u ng=2
XM11  out   o4    vss   vss  sg13_lv_nmos w=4u   l=0.13u ng=4        $ 130 fF bit clock net in 100 ps
XM12  out   o4    vdd   vdd  sg13_lv_pmos w=8u   l=0.13u ng=8
XCo4  o4    vss   cparasitic c=2f

.ends
