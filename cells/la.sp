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

* Each input device is eight Nx=1 instances. The kit draws one area
* mismatch per instance whatever its Nx, so only separate instances average
* the offset down.
XQA1a an   inp  ea  vss  npn13G2  Nx=1
XQA1b an   inp  ea  vss  npn13G2  Nx=1
XQA1c an   inp  ea  vss  npn13G2  Nx=1
XQA1d an   inp  ea  vss  npn13G2  Nx=1
XQA1e an   inp  ea  vss  npn13G2  Nx=1
XQA1f an   inp  ea  vss  npn13G2  Nx=1
XQA1g an   inp  ea  vss  npn13G2  Nx=1
XQA1h an   inp  ea  vss  npn13G2  Nx=1
XQA2a ap   inn  ea  vss  npn13G2  Nx=1
XQA2b ap   inn  ea  vss  npn13G2  Nx=1
XQA2c ap   inn  ea  vss  npn13G2  Nx=1
XQA2d ap   inn  ea  vss  npn13G2  Nx=1
XQA2e ap   inn  ea  vss  npn13G2  Nx=1
XQA2f ap   inn  ea  vss  npn13G2  Nx=1
XQA2g ap   inn  ea  vss  npn13G2  Nx=1
XQA2h ap   inn  ea  vss  npn13G2  Nx=1

* ----------------------------------------------------------------------------
* Stage B
* ----------------------------------------------------------------------------
XRBP  vcc  bp  vss  rppd  w=4u  l=0.75u                  $ 65 ohm, 260 mV swing
XRBN  vcc  bn  vss  rppd  w=4u  l=0.75u
XQB1a bn   ap  eb  vss  npn13G2  Nx=1                  $ four instances, as in stage A
XQB1b bn   ap  eb  vss  npn13G2  Nx=1
XQB1c bn   ap  eb  vss  npn13G2  Nx=1
XQB1d bn   ap  eb  vss  npn13G2  Nx=1
XQB2a bp   an  eb  vss  npn13G2  Nx=1
XQB2b bp   an  eb  vss  npn13G2  Nx=1
XQB2c bp   an  eb  vss  npn13G2  Nx=1
XQB2d bp   an  eb  vss  npn13G2  Nx=1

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
XW8   inp vss  cparasitic  c=10f                  $ input wiring to the sixteen stage A instances
XW9   inn vss  cparasitic  c=10f
.ends la
