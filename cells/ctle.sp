* ============================================================================
* cells/ctle.sp : two-stage switched-degeneration HBT CTLE
* ============================================================================
.subckt ctle inp inn outp outn c0 c1 c2 ibias vcc vdd vss

* ----------------------------------------------------------------------------
* Tail mirror
* ----------------------------------------------------------------------------
* Thick-oxide tails, because stage 2's emitters reach 1.25 V at ff.
XMB   ibias  ibias  vss  vss  sg13_hv_nmos  w=1u   l=0.5u  ng=1     $ 50 uA reference diode
XMT1  e1p    ibias  vss  vss  sg13_hv_nmos  w=20u  l=0.5u  ng=20    $ 1 mA
XMT2  e1n    ibias  vss  vss  sg13_hv_nmos  w=20u  l=0.5u  ng=20
XMT3  e2p    ibias  vss  vss  sg13_hv_nmos  w=40u  l=0.5u  ng=40    $ 2 mA
XMT4  e2n    ibias  vss  vss  sg13_hv_nmos  w=40u  l=0.5u  ng=40

* ----------------------------------------------------------------------------
* Code inputs
* ----------------------------------------------------------------------------
* Each switch gate is filtered by XRG and its own capacitance, so a new
* code settles to 90% in about 4 ns. A 20 ps edge on a bare gate kicks the
* emitter nodes by up to 0.7 V, which cuts the pairs off and drives the
* tails and HBTs past their voltage limits.
XRG0  c0  g0  vss  rppd  w=0.5u  l=15.13u                $ 8 kohm
XRG1  c1  g1  vss  rppd  w=0.5u  l=15.13u
XRG2  c2  g2  vss  rppd  w=0.5u  l=15.13u

* ----------------------------------------------------------------------------
* Stage 1
* ----------------------------------------------------------------------------
* The drop in XRCM1 keeps stage 2's emitters below 1.32 V at 2.625 V. The
* fully steered swing is held to 0.25 V so that the low collector stays
* within 0.4 V of a 1.85 V input at 2.375 V.
XRCM1 vcc  m1   vss  rppd  w=4u  l=3.67u                 $ 255 ohm, 0.51 V drop at 2 mA
XRL1P m1   x1p  vss  rppd  w=2u  l=0.71u                 $ 125 ohm load
XRL1N m1   x1n  vss  rppd  w=2u  l=0.71u
XCX1  x1p  x1n  cap_cmim  w=6u  l=6u                     $ rolls off code 0 at 5 GHz

XQ1   x1n  inp  e1p  vss  npn13G2  Nx=1                  $ 1 mA per emitter unit
XQ2   x1p  inn  e1n  vss  npn13G2  Nx=1

* Degeneration chain: c0 and c1 high open their switches and insert XRA
* and XRB. Each switch sits in its own n-well tied to an emitter node, so
* no junction can forward-bias into vdd while vdd is absent. vdd is not
* used inside the cell.
XC1   e1p  e1n  cap_cmim  w=17u  l=17u                   $ 434 fF, sets the boost zero; 14 dB at ss HBT with bcs passives
XRA   e1p  n1   vss  rppd  w=4u  l=0.98u                 $ 80 ohm, c0 step
XMA   e1p  g0   n1   e1p  sg13_lv_pmos  w=200u  l=0.13u  ng=40   $ 17 ohm on
XRB   n1   e1n  vss  rppd  w=2u  l=1.28u                 $ 200 ohm, c1 step
XMBB  n1   g1   e1n  e1n  sg13_lv_pmos  w=200u  l=0.13u  ng=40

* ----------------------------------------------------------------------------
* Stage 2
* ----------------------------------------------------------------------------
* XRCM2 holds the off-side collector-emitter voltage under 1.6 V while the
* stage's base sits at stage 1's low collector level.
XRCM2 vcc  m2    vss  rppd  w=8u  l=0.36u                $ 20 ohm
XRL2P m2   outp  vss  rppd  w=2u  l=0.98u                $ 160 ohm load
XRL2N m2   outn  vss  rppd  w=2u  l=0.98u
XCX2  outp outn  cap_cmim  w=4u  l=4u                    $ same, at ff

XQ3   outn  x1p  e2p  vss  npn13G2  Nx=2
XQ4   outp  x1n  e2n  vss  npn13G2  Nx=2

XC2   e2p  e2n  cap_cmim  w=16u  l=16u                   $ 384 fF
XRF2  e2p  e2n  vss  rppd  w=1u  l=1.02u                 $ 330 ohm, c2 step

* The c2 switch is split into two halves whose wells sit on opposite
* emitters. A single well on e2p loaded one side only and gave the switch a
* body effect that depended on the signal's sign.
XMC1  e2p  g2   e2n  e2p  sg13_lv_pmos  w=100u  l=0.13u  ng=20
XMC2  e2n  g2   e2p  e2n  sg13_lv_pmos  w=100u  l=0.13u  ng=20

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
XW1   x1p   vss  cparasitic  c=10f
XW2   x1n   vss  cparasitic  c=10f
XW3   e1p   vss  cparasitic  c=45f                       $ wire and switch n-well
XW4   e1n   vss  cparasitic  c=45f
XW5   e2p   vss  cparasitic  c=25f                       $ wire and half the c2 wells
XW6   e2n   vss  cparasitic  c=25f
XW7   outp  vss  cparasitic  c=15f
XW8   outn  vss  cparasitic  c=15f
.ends ctle
