* ============================================================================
* cells/demux_in.sp : demultiplexer input stage, a lane load
* ============================================================================
.subckt demux_in dp dn ibias vcc vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMb   ibias ibias vss   vss   sg13_lv_nmos w=2u l=1u ng=1    $ 50 uA diode, pin 0.58 to 0.73 V
XCb   ibias vss   cap_cmim w=8u l=8u                         $ holds the tail gates against kickback

* ----------------------------------------------------------------------------
* Input pairs of latches 1 and 3
* ----------------------------------------------------------------------------
* The clock transistors are diode-connected and always on. They keep the
* nMOS tails one VBE below the data pairs, as in the demux, and away from
* the data level that sg13_lv cannot take.
XR1p  vcc   m1p   vss   rppd  w=1u l=2.8u                    $ 790 ohm, 280 mV swing at 350 uA
XR1n  vcc   m1n   vss   rppd  w=1u l=2.8u
XQ1a  m1n   dp    e1d   vss   npn13G2 Nx=1                   $ smallest device, 350 uA
XQ1b  m1p   dn    e1d   vss   npn13G2 Nx=1
XQ1e  e1d   e1d   t1    vss   npn13G2 Nx=1                   $ clock transistor, held on
XM1   t1    ibias vss   vss   sg13_lv_nmos w=14u l=1u ng=7   $ 7 diode units, 350 uA
XR3p  vcc   m3p   vss   rppd  w=1u l=2.8u
XR3n  vcc   m3n   vss   rppd  w=1u l=2.8u
XQ3a  m3n   dp    e3d   vss   npn13G2 Nx=1
XQ3b  m3p   dn    e3d   vss   npn13G2 Nx=1
XQ3e  e3d   e3d   t3    vss   npn13G2 Nx=1
XM3   t3    ibias vss   vss   sg13_lv_nmos w=14u l=1u ng=7

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Xwdp  dp    vss   cparasitic c=5f
Xwdn  dn    vss   cparasitic c=5f
.ends demux_in
