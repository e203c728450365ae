* ============================================================================
* cells/divider.sp : CML divide-by-two with retimer and clock followers
* ============================================================================
.subckt divider cap can cbp cbn oap oan obp obn ocp ocn ibias vcc vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMb   ibias ibias vss   vss   sg13_lv_nmos w=2u l=1u ng=1    $ 50 uA diode, pin 0.58 to 0.73 V
XCb   ibias vss   cap_cmim w=10u l=10u                       $ holds the tail gates against kickback

* ----------------------------------------------------------------------------
* Clock level shift
* ----------------------------------------------------------------------------
* The interpolator's followers put the clock high level where the latch
* emitter nodes sit, so each pin reaches its clock bases through a bypassed
* divider that holds them about 0.2 V lower. The shunt also drains the pin
* when the interpolator's follower tails switch off at power-down.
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
* Divide-by-two master, open while ca is low
* ----------------------------------------------------------------------------
XR1p  vcc   m1p   vss   rppd  w=1u l=2.8u                    $ 790 ohm, 280 mV swing at 350 uA
XR1n  vcc   m1n   vss   rppd  w=1u l=2.8u
XQ1a  m1n   oan   e1d   vss   npn13G2 Nx=1                   $ smallest device, 350 uA
XQ1b  m1p   oap   e1d   vss   npn13G2 Nx=1
XQ1c  m1n   m1p   e1h   vss   npn13G2 Nx=1                   $ hold pair, same size
XQ1d  m1p   m1n   e1h   vss   npn13G2 Nx=1
XQ1e  e1d   kan   t1    vss   npn13G2 Nx=1                   $ clock pair 0.2 V below clock level
XQ1f  e1h   kap   t1    vss   npn13G2 Nx=1
XM1   t1    ibias vss   vss   sg13_lv_nmos w=14u l=1u ng=7   $ 7 diode units, 350 uA

* ----------------------------------------------------------------------------
* Divide-by-two slave, open while ca is high
* ----------------------------------------------------------------------------
XR2p  vcc   oap   vss   rppd  w=1u l=2.8u
XR2n  vcc   oan   vss   rppd  w=1u l=2.8u
XQ2a  oan   m1p   e2d   vss   npn13G2 Nx=1
XQ2b  oap   m1n   e2d   vss   npn13G2 Nx=1
XQ2c  oan   oap   e2h   vss   npn13G2 Nx=1
XQ2d  oap   oan   e2h   vss   npn13G2 Nx=1
XQ2e  e2d   kap   t2    vss   npn13G2 Nx=1
XQ2f  e2h   kan   t2    vss   npn13G2 Nx=1
XM2   t2    ibias vss   vss   sg13_lv_nmos w=14u l=1u ng=7

* ----------------------------------------------------------------------------
* Retimer master, open while cb is low
* ----------------------------------------------------------------------------
* The retimer runs at 150 uA into 1.87 kohm so that cb to oc takes about as
* long as ca to ob, which keeps the two demux groups near 200 ps apart.
XR3p  vcc   m3p   vss   rppd  w=1u l=7u                      $ 1.87 kohm, 290 mV swing at 150 uA
XR3n  vcc   m3n   vss   rppd  w=1u l=7u
XQ3a  m3n   oap   e3d   vss   npn13G2 Nx=1
XQ3b  m3p   oan   e3d   vss   npn13G2 Nx=1
XQ3c  m3n   m3p   e3h   vss   npn13G2 Nx=1
XQ3d  m3p   m3n   e3h   vss   npn13G2 Nx=1
XQ3e  e3d   kbn   t3    vss   npn13G2 Nx=1
XQ3f  e3h   kbp   t3    vss   npn13G2 Nx=1
XM3   t3    ibias vss   vss   sg13_lv_nmos w=6u l=1u ng=3    $ 3 diode units, 150 uA

* ----------------------------------------------------------------------------
* Retimer slave, open while cb is high
* ----------------------------------------------------------------------------
XR4p  vcc   m4p   vss   rppd  w=1u l=7u
XR4n  vcc   m4n   vss   rppd  w=1u l=7u
XQ4a  m4n   m3p   e4d   vss   npn13G2 Nx=1
XQ4b  m4p   m3n   e4d   vss   npn13G2 Nx=1
XQ4c  m4n   m4p   e4h   vss   npn13G2 Nx=1
XQ4d  m4p   m4n   e4h   vss   npn13G2 Nx=1
XQ4e  e4d   kbp   t4    vss   npn13G2 Nx=1
XQ4f  e4h   kbn   t4    vss   npn13G2 Nx=1
XM4   t4    ibias vss   vss   sg13_lv_nmos w=6u l=1u ng=3

* ----------------------------------------------------------------------------
* Clock followers to the demuxes
* ----------------------------------------------------------------------------
* Resistor tails because the outputs sit at 1.4 to 1.7 V, beyond sg13_lv.
XQbp  vcc   oap   obp   vss   npn13G2 Nx=2                   $ 0.7 mA into four demux clock inputs
XQbn  vcc   oan   obn   vss   npn13G2 Nx=2
XQcp  vcc   m4p   ocp   vss   npn13G2 Nx=2
XQcn  vcc   m4n   ocn   vss   npn13G2 Nx=2
XRbp  obp   vss   vss   rppd  w=1u l=8u                      $ 2.1 kohm, 0.7 mA at 1.5 V
XRbn  obn   vss   vss   rppd  w=1u l=8u
XRcp  ocp   vss   vss   rppd  w=1u l=8u
XRcn  ocn   vss   vss   rppd  w=1u l=8u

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
Xwm1p m1p   vss   cparasitic c=3f
Xwm1n m1n   vss   cparasitic c=3f
Xwoap oap   vss   cparasitic c=10f
Xwoan oan   vss   cparasitic c=10f
Xwm3p m3p   vss   cparasitic c=3f
Xwm3n m3n   vss   cparasitic c=3f
Xwm4p m4p   vss   cparasitic c=3f
Xwm4n m4n   vss   cparasitic c=3f
Xwobp obp   vss   cparasitic c=10f
Xwobn obn   vss   cparasitic c=10f
Xwocp ocp   vss   cparasitic c=10f
Xwocn ocn   vss   cparasitic c=10f
.ends divider
