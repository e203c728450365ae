* ============================================================================
* cells/la.sp : three-stage HBT limiting amplifier
* ============================================================================
.subckt la inp inn outp outn ibias vcc vss

* ----------------------------------------------------------------------------
* Tail mirror
* ----------------------------------------------------------------------------
* Thick-oxide tails, because the emitter nodes sit up to 1.6 V.
XMB   ibias  ibias  vss  vss  sg13_hv_nmos  w=1u    l=0.5u  ng=1     $ 50 uA reference diode
XMTA  ea     ibias  vss  vss  sg13_hv_nmos  w=60u   l=0.5u  ng=60    $ 3 mA
XMTB  eb     ibias  vss  vss  sg13_hv_nmos  w=80u   l=0.5u  ng=80    $ 4 mA
XMTC  ec     ibias  vss  vss  sg13_hv_nmos  w=120u  l=0.5u  ng=120   $ 6 mA

* ----------------------------------------------------------------------------
* Stage A
* ----------------------------------------------------------------------------
XRAP  vcc  ap  vss  rppd  w=4u  l=1.06u                  $ 85 ohm, 255 mV swing
XRAN  vcc  an  vss  rppd  w=4u  l=1.06u
XQA1  an   inp  ea  vss  npn13G2  Nx=4
XQA2  ap   inn  ea  vss  npn13G2  Nx=4

* ----------------------------------------------------------------------------
* Stage B
* ----------------------------------------------------------------------------
XRBP  vcc  bp  vss  rppd  w=4u  l=0.75u                  $ 65 ohm, 260 mV swing
XRBN  vcc  bn  vss  rppd  w=4u  l=0.75u
XQB1  bn   ap  eb  vss  npn13G2  Nx=4
XQB2  bp   an  eb  vss  npn13G2  Nx=4

* ----------------------------------------------------------------------------
* Stage C
* ----------------------------------------------------------------------------
* These loads drive the eight sampler data inputs directly.
XRCP  vcc  outp  vss  rppd  w=6u  l=0.81u                $ 46 ohm, 276 mV swing
XRCN  vcc  outn  vss  rppd  w=6u  l=0.81u
XQC1  outn  bp  ec  vss  npn13G2  Nx=6                   $ 1 mA per emitter unit when switched
XQC2  outp  bn  ec  vss  npn13G2  Nx=6

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
XW1   ap  vss  cparasitic  c=10f
XW2   an  vss  cparasitic  c=10f
XW3   bp  vss  cparasitic  c=10f
XW4   bn  vss  cparasitic  c=10f
XW5   ea  vss  cparasitic  c=5f
XW6   eb  vss  cparasitic  c=5f
XW7   ec  vss  cparasitic  c=5f
.ends la
