* ============================================================================
* cells/demux_clock_in.sp : demultiplexer clock inputs, a lane load
* ============================================================================
.subckt demux_clock_in ckp ckn ibias vcc vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* ibias is the node of the demux_in beside it, not a bias output. The tails
* mirror that stage's 50 uA diode (the demux's own unit) and draw no current
* from it. They sit on that node directly, as the demux's tails sit on its
* diode. Behind a 20 k gate filter they took charge from the supply ramp and
* ran about 27% above the demux's tails through the whole lane.

* ----------------------------------------------------------------------------
* Clock pairs and tails, as in the demux
* ----------------------------------------------------------------------------
* In the demux the clock pairs' collectors are the emitters of the data and
* hold pairs, whose high base sits at vcc. A diode-connected npn from vcc
* holds each collector one VBE down and lets it rise when the pair steers
* away, as those pairs do.
XQ1e  e1d   ckn   t1    vss   npn13G2 Nx=1
XQ1f  e1h   ckp   t1    vss   npn13G2 Nx=1
XM1   t1    ibias vss   vss   sg13_lv_nmos w=14u l=1u ng=7   $ 7 diode units, 350 uA
XQ2e  e2d   ckp   t2    vss   npn13G2 Nx=1
XQ2f  e2h   ckn   t2    vss   npn13G2 Nx=1
XM2   t2    ibias vss   vss   sg13_lv_nmos w=14u l=1u ng=7
XQ3e  e3d   ckp   t3    vss   npn13G2 Nx=1
XQ3f  e3h   ckn   t3    vss   npn13G2 Nx=1
XM3   t3    ibias vss   vss   sg13_lv_nmos w=14u l=1u ng=7
XQ4e  e4d   ckn   t4    vss   npn13G2 Nx=1
XQ4f  e4h   ckp   t4    vss   npn13G2 Nx=1
XM4   t4    ibias vss   vss   sg13_lv_nmos w=14u l=1u ng=7
XQ5e  e5d   ckp   t5    vss   npn13G2 Nx=1
XQ5f  e5h   ckn   t5    vss   npn13G2 Nx=1
XM5   t5    ibias vss   vss   sg13_lv_nmos w=14u l=1u ng=7

XH1d  vcc   vcc   e1d   vss   npn13G2 Nx=1
XH1h  vcc   vcc   e1h   vss   npn13G2 Nx=1
XH2d  vcc   vcc   e2d   vss   npn13G2 Nx=1
XH2h  vcc   vcc   e2h   vss   npn13G2 Nx=1
XH3d  vcc   vcc   e3d   vss   npn13G2 Nx=1
XH3h  vcc   vcc   e3h   vss   npn13G2 Nx=1
XH4d  vcc   vcc   e4d   vss   npn13G2 Nx=1
XH4h  vcc   vcc   e4h   vss   npn13G2 Nx=1
XH5d  vcc   vcc   e5d   vss   npn13G2 Nx=1
XH5h  vcc   vcc   e5h   vss   npn13G2 Nx=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Xwcp  ckp   vss   cparasitic c=10f
Xwcn  ckn   vss   cparasitic c=10f
.ends demux_clock_in
