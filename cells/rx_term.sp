* ============================================================================
* cells/rx_term.sp : pad ESD and 100 ohm centre-tapped termination
* ============================================================================
.subckt rx_term padp padn vcm vcc vss

* ----------------------------------------------------------------------------
* Pad protection
* ----------------------------------------------------------------------------
XDHP  vcc  padp  vss  diodevdd_2kv                     $ about 24 fF at 1.75 V
XDLP  vcc  padp  vss  diodevss_2kv                     $ about 22 fF at 1.75 V
XDHN  vcc  padn  vss  diodevdd_2kv
XDLN  vcc  padn  vss  diodevss_2kv

* The kit's bondpad model is empty, so the pad capacitance is made up here.
XCPP  padp  vss  cap_cmim  w=8.3u  l=8.3u              $ 104 fF, 150 fF per side with the diodes
XCPN  padn  vss  cap_cmim  w=8.3u  l=8.3u

* ----------------------------------------------------------------------------
* Termination
* ----------------------------------------------------------------------------
XRTP  padp  vcm  vss  rppd  w=10u  l=1.67u             $ 50 ohm, wide for the driver's common-mode current
XRTN  padn  vcm  vss  rppd  w=10u  l=1.67u
XCT   vcm   vss  cap_cmim  w=36u  l=36u                $ 2 pF centre-tap decoupling

XW1   padp  vss  cparasitic  c=5f
XW2   padn  vss  cparasitic  c=5f
XW3   vcm   vss  cparasitic  c=10f
.ends rx_term
