* ============================================================================
* cells/demux.sp : CML 1:2 demultiplexer, 2.5 to 1.25 Gb/s
* ============================================================================
.subckt demux dp dn ckp ckn q0p q0n q1p q1n ibias vcc vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMb   ibias ibias vss   vss   sg13_lv_nmos w=2u l=1u ng=1    $ 50 uA diode, pin 0.58 to 0.73 V
XCb   ibias vss   cap_cmim w=8u l=8u                         $ holds the tail gates against kickback

* ----------------------------------------------------------------------------
* Latch 1, q1 master, open while ck is low
* ----------------------------------------------------------------------------
XR1p  vcc   m1p   vss   rppd  w=1u l=2.8u                    $ 790 ohm, 280 mV swing at 350 uA
XR1n  vcc   m1n   vss   rppd  w=1u l=2.8u
XQ1a  m1n   dp    e1d   vss   npn13G2 Nx=1                   $ smallest device, 350 uA
XQ1b  m1p   dn    e1d   vss   npn13G2 Nx=1
XQ1c  m1n   m1p   e1h   vss   npn13G2 Nx=1                   $ hold pair, same size
XQ1d  m1p   m1n   e1h   vss   npn13G2 Nx=1
XQ1e  e1d   ckn   t1    vss   npn13G2 Nx=1                   $ clock pair at clock level
XQ1f  e1h   ckp   t1    vss   npn13G2 Nx=1
XM1   t1    ibias vss   vss   sg13_lv_nmos w=14u l=1u ng=7   $ 7 diode units, 350 uA

* ----------------------------------------------------------------------------
* Latch 2, q1 slave, open while ck is high
* ----------------------------------------------------------------------------
XR2p  vcc   q1p   vss   rppd  w=1u l=2.8u
XR2n  vcc   q1n   vss   rppd  w=1u l=2.8u
XQ2a  q1n   m1p   e2d   vss   npn13G2 Nx=1
XQ2b  q1p   m1n   e2d   vss   npn13G2 Nx=1
XQ2c  q1n   q1p   e2h   vss   npn13G2 Nx=1
XQ2d  q1p   q1n   e2h   vss   npn13G2 Nx=1
XQ2e  e2d   ckp   t2    vss   npn13G2 Nx=1
XQ2f  e2h   ckn   t2    vss   npn13G2 Nx=1
XM2   t2    ibias vss   vss   sg13_lv_nmos w=14u l=1u ng=7

* ----------------------------------------------------------------------------
* Latch 3, q0 master, open while ck is high
* ----------------------------------------------------------------------------
XR3p  vcc   m3p   vss   rppd  w=1u l=2.8u
XR3n  vcc   m3n   vss   rppd  w=1u l=2.8u
XQ3a  m3n   dp    e3d   vss   npn13G2 Nx=1
XQ3b  m3p   dn    e3d   vss   npn13G2 Nx=1
XQ3c  m3n   m3p   e3h   vss   npn13G2 Nx=1
XQ3d  m3p   m3n   e3h   vss   npn13G2 Nx=1
XQ3e  e3d   ckp   t3    vss   npn13G2 Nx=1
XQ3f  e3h   ckn   t3    vss   npn13G2 Nx=1
XM3   t3    ibias vss   vss   sg13_lv_nmos w=14u l=1u ng=7

* ----------------------------------------------------------------------------
* Latch 4, q0 slave, open while ck is low
* ----------------------------------------------------------------------------
XR4p  vcc   m4p   vss   rppd  w=1u l=2.8u
XR4n  vcc   m4n   vss   rppd  w=1u l=2.8u
XQ4a  m4n   m3p   e4d   vss   npn13G2 Nx=1
XQ4b  m4p   m3n   e4d   vss   npn13G2 Nx=1
XQ4c  m4n   m4p   e4h   vss   npn13G2 Nx=1
XQ4d  m4p   m4n   e4h   vss   npn13G2 Nx=1
XQ4e  e4d   ckn   t4    vss   npn13G2 Nx=1
XQ4f  e4h   ckp   t4    vss   npn13G2 Nx=1
XM4   t4    ibias vss   vss   sg13_lv_nmos w=14u l=1u ng=7

* ----------------------------------------------------------------------------
* Latch 5, q0 realign, open while ck is high
* ----------------------------------------------------------------------------
XR5p  vcc   q0p   vss   rppd  w=1u l=2.8u
XR5n  vcc   q0n   vss   rppd  w=1u l=2.8u
XQ5a  q0n   m4p   e5d   vss   npn13G2 Nx=1
XQ5b  q0p   m4n   e5d   vss   npn13G2 Nx=1
XQ5c  q0n   q0p   e5h   vss   npn13G2 Nx=1
XQ5d  q0p   q0n   e5h   vss   npn13G2 Nx=1
XQ5e  e5d   ckp   t5    vss   npn13G2 Nx=1
XQ5f  e5h   ckn   t5    vss   npn13G2 Nx=1
XM5   t5    ibias vss   vss   sg13_lv_nmos w=14u l=1u ng=7

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Xwdp  dp    vss   cparasitic c=5f
Xwdn  dn    vss   cparasitic c=5f
Xwcp  ckp   vss   cparasitic c=10f
Xwcn  ckn   vss   cparasitic c=10f
Xwm1p m1p   vss   cparasitic c=3f
Xwm1n m1n   vss   cparasitic c=3f
Xwm3p m3p   vss   cparasitic c=3f
Xwm3n m3n   vss   cparasitic c=3f
Xwm4p m4p   vss   cparasitic c=3f
Xwm4n m4n   vss   cparasitic c=3f
Xwq0p q0p   vss   cparasitic c=10f
Xwq0n q0n   vss   cparasitic c=10f
Xwq1p q1p   vss   cparasitic c=10f
Xwq1n q1n   vss   cparasitic c=10f
.ends demux
