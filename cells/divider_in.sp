* ============================================================================
* cells/divider_in.sp : divider clock inputs, a dummy interpolator load
* ============================================================================
.subckt divider_in cap can cbp cbn ibias vcc vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* ibias is the node of the interpolator beside it, not a bias output. The
* tails mirror that interpolator's 50 uA diode (the divider's unit) and draw
* no current from it. The gate filter keeps their kickback off its units,
* with a pole near 160 MHz, so the gates follow ibias within about 1 ns.
* At 20 k the gates held start-up charge for about 10 ns.
XRf   ibias gate  vss   rppd  w=0.5u l=3.6u                  $ 2 k
XCf   gate  vss   cap_cmim w=10u l=10u                       $ 150 fF

* ----------------------------------------------------------------------------
* Clock level shift, as in the divider
* ----------------------------------------------------------------------------
XRsap cap   kap   vss   rppd  w=0.5u l=7.5u                  $ 4 k, 0.2 V drop at 50 uA
XRsan can   kan   vss   rppd  w=0.5u l=7.5u
XRsbp cbp   kbp   vss   rppd  w=0.5u l=7.5u
XRsbn cbn   kbn   vss   rppd  w=0.5u l=7.5u
XCsap cap   kap   cap_cmim w=10u l=10u                       $ 150 fF passes the edges
XCsan can   kan   cap_cmim w=10u l=10u
XCsbp cbp   kbp   cap_cmim w=10u l=10u
XCsbn cbn   kbn   cap_cmim w=10u l=10u
XRpap kap   vss   vss   rppd  w=0.5u l=50u                   $ 26 k, ratio 0.87
XRpan kan   vss   vss   rppd  w=0.5u l=50u
XRpbp kbp   vss   vss   rppd  w=0.5u l=50u
XRpbn kbn   vss   vss   rppd  w=0.5u l=50u

* ----------------------------------------------------------------------------
* Clock pairs and tails
* ----------------------------------------------------------------------------
* In the divider the clock pairs' collectors are the latch pairs' emitters,
* one VBE below the latch outputs' high level at vcc. Diode-connected npns
* of the latch pairs' size hold them there and let them rise when the pair
* steers away, as the latch pairs do.
XQ1e  e1d   kan   t1    vss   npn13G2 Nx=1
XQ1f  e1h   kap   t1    vss   npn13G2 Nx=1
XM1   t1    gate  vss   vss   sg13_lv_nmos w=14u l=1u ng=7   $ 7 diode units, 350 uA
XQ2e  e2d   kap   t2    vss   npn13G2 Nx=1
XQ2f  e2h   kan   t2    vss   npn13G2 Nx=1
XM2   t2    gate  vss   vss   sg13_lv_nmos w=14u l=1u ng=7
XQ3e  e3d   kbn   t3    vss   npn13G2 Nx=1
XQ3f  e3h   kbp   t3    vss   npn13G2 Nx=1
XM3   t3    gate  vss   vss   sg13_lv_nmos w=6u l=1u ng=3    $ 3 diode units, 150 uA
XQ4e  e4d   kbp   t4    vss   npn13G2 Nx=1
XQ4f  e4h   kbn   t4    vss   npn13G2 Nx=1
XM4   t4    gate  vss   vss   sg13_lv_nmos w=6u l=1u ng=3

XH1d  vcc   vcc   e1d   vss   npn13G2 Nx=1
XH1h  vcc   vcc   e1h   vss   npn13G2 Nx=1
XH2d  vcc   vcc   e2d   vss   npn13G2 Nx=1
XH2h  vcc   vcc   e2h   vss   npn13G2 Nx=1
XH3d  vcc   vcc   e3d   vss   npn13G2 Nx=1
XH3h  vcc   vcc   e3h   vss   npn13G2 Nx=1
XH4d  vcc   vcc   e4d   vss   npn13G2 Nx=1
XH4h  vcc   vcc   e4h   vss   npn13G2 Nx=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Xwap  cap   vss   cparasitic c=5f
Xwan  can   vss   cparasitic c=5f
Xwbp  cbp   vss   cparasitic c=5f
Xwbn  cbn   vss   cparasitic c=5f
Xwkap kap   vss   cparasitic c=5f
Xwkan kan   vss   cparasitic c=5f
Xwkbp kbp   vss   cparasitic c=5f
Xwkbn kbn   vss   cparasitic c=5f
.ends divider_in
