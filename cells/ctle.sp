* ============================================================================
* cells/ctle.sp : two-stage switched-degeneration HBT CTLE
* ============================================================================
.subckt ctle inp inn outp outn c0 c1 c2 ibias vcc vdd vss

* ----------------------------------------------------------------------------
* Tail mirror
* ----------------------------------------------------------------------------
XMB   ibias  ibias  vss  vss  sg13_lv_nmos  w=1u   l=0.5u  ng=1     $ 50 uA reference diode
XMT1  e1p    ibias  vss  vss  sg13_lv_nmos  w=40u  l=0.5u  ng=40    $ 2 mA, 40 unit fingers
XMT2  e1n    ibias  vss  vss  sg13_lv_nmos  w=40u  l=0.5u  ng=40
XMT3  e2p    ibias  vss  vss  sg13_lv_nmos  w=40u  l=0.5u  ng=40
XMT4  e2n    ibias  vss  vss  sg13_lv_nmos  w=40u  l=0.5u  ng=40

* ----------------------------------------------------------------------------
* Stage 1
* ----------------------------------------------------------------------------
* The common-mode drop in XRCM1 puts stage 2's input at VCM, so both
* stages keep their emitters and switches near 0.9 V.
XRCM1 vcc  m1   vss  rppd  w=4u  l=1.47u                 $ 112 ohm, 0.45 V drop at 4 mA
XRL1P m1   x1p  vss  rppd  w=2u  l=0.90u                 $ 150 ohm load
XRL1N m1   x1n  vss  rppd  w=2u  l=0.90u
XCX1  x1p  x1n  cap_cmim  w=6u  l=6u                     $ rolls off code 0 at 5 GHz

XQ1   x1n  inp  e1p  vss  npn13G2  Nx=2                  $ 1 mA per emitter unit
XQ2   x1p  inn  e1n  vss  npn13G2  Nx=2

* Degeneration chain: c0 and c1 high open their switches and insert
* XRA and XRB. Every chain node sits at the emitter voltage.
XC1   e1p  e1n  cap_cmim  w=16u  l=16u                   $ 390 fF, sets the boost zero
XRA   e1p  n1   vss  rppd  w=4u  l=0.98u                 $ 80 ohm, c0 step
XMA   e1p  c0   n1   vdd  sg13_lv_pmos  w=200u  l=0.13u  ng=40   $ 17 ohm on
XRB   n1   e1n  vss  rppd  w=2u  l=0.98u                 $ 160 ohm, c1 step
XMBB  n1   c1   e1n  vdd  sg13_lv_pmos  w=200u  l=0.13u  ng=40

* ----------------------------------------------------------------------------
* Stage 2
* ----------------------------------------------------------------------------
* The drop in XRCM2 holds every collector-emitter voltage under 1.6 V at
* 2.625 V and sets the LA input level (VCC - 0.48 V).
XRCM2 vcc  m2    vss  rppd  w=8u  l=0.67u                $ 30 ohm
XRL2P m2   outp  vss  rppd  w=2u  l=1.13u                $ 180 ohm load
XRL2N m2   outn  vss  rppd  w=2u  l=1.13u
XCX2  outp outn  cap_cmim  w=4u  l=4u                   $ same, at ff

XQ3   outn  x1p  e2p  vss  npn13G2  Nx=2
XQ4   outp  x1n  e2n  vss  npn13G2  Nx=2

XC2   e2p  e2n  cap_cmim  w=15u  l=15u                   $ 340 fF
XRF2  e2p  e2n  vss  rppd  w=1u  l=1.29u                 $ 400 ohm, c2 step
XMC   e2p  c2   e2n  vdd  sg13_lv_pmos  w=200u  l=0.13u  ng=40

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
XW1   x1p   vss  cparasitic  c=10f
XW2   x1n   vss  cparasitic  c=10f
XW3   e1p   vss  cparasitic  c=5f
XW4   e1n   vss  cparasitic  c=5f
XW5   e2p   vss  cparasitic  c=5f
XW6   e2n   vss  cparasitic  c=5f
XW7   outp  vss  cparasitic  c=15f
XW8   outn  vss  cparasitic  c=15f
.ends ctle
