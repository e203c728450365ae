* ============================================================================
* cells/sampler.sp : HBT CML master-slave sampling flip-flop
* ============================================================================
.subckt sampler dp dn ckp ckn qp qn ibias vcc vss

* ----------------------------------------------------------------------------
* Master latch, transparent while ckn is high
* ----------------------------------------------------------------------------
XRm1  vcc   mp    vss  rppd w=2u l=1.7u          $ 255 ohm, 265 mV swing at 1.03 mA
XRm2  vcc   mn    vss  rppd w=2u l=1.7u
XQm1  mn    dp    edm  vss npn13G2 Nx=1          $ half the peak-fT current
XQm2  mp    dn    edm  vss npn13G2 Nx=1
XQm3  mn    mp    ehm  vss npn13G2 Nx=1
XQm4  mp    mn    ehm  vss npn13G2 Nx=1
XQm5  edm   ckn   tm   vss npn13G2 Nx=1
XQm6  ehm   ckp   tm   vss npn13G2 Nx=1
XMm   tm    ibias vss  vss sg13_lv_nmos w=22u l=1u ng=22    $ 22 diode units, 1.03 mA

* ----------------------------------------------------------------------------
* Slave latch, transparent while ckp is high
* ----------------------------------------------------------------------------
XRs1  vcc   qp    vss  rppd w=2u l=1.7u
XRs2  vcc   qn    vss  rppd w=2u l=1.7u
XQs1  qn    mp    eds  vss npn13G2 Nx=1
XQs2  qp    mn    eds  vss npn13G2 Nx=1
XQs3  qn    qp    ehs  vss npn13G2 Nx=1
XQs4  qp    qn    ehs  vss npn13G2 Nx=1
XQs5  eds   ckp   ts   vss npn13G2 Nx=1
XQs6  ehs   ckn   ts   vss npn13G2 Nx=1
XMs   ts    ibias vss  vss sg13_lv_nmos w=22u l=1u ng=22

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
XMd   ibias ibias vss  vss sg13_lv_nmos w=1u l=1u ng=1       $ long unit keeps the pin above 0.7 V at ff

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Xwdp  dp    vss   cparasitic c=4f
Xwdn  dn    vss   cparasitic c=4f
Xwcp  ckp   vss   cparasitic c=4f
Xwcn  ckn   vss   cparasitic c=4f
Xwmp  mp    vss   cparasitic c=3f
Xwmn  mn    vss   cparasitic c=3f
Xwqp  qp    vss   cparasitic c=3f
Xwqn  qn    vss   cparasitic c=3f
.ends sampler
