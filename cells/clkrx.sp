* ============================================================================
* cells/clkrx.sp : bench clock receiver to CML data level
* ============================================================================
.subckt clkrx ckp ckn outp outn ibias vcc vss

* ----------------------------------------------------------------------------
* Termination
* ----------------------------------------------------------------------------
XRtp  ckp   tap   vss  rppd w=8u l=1.3u         $ 50 ohm with heads
XRtn  ckn   tap   vss  rppd w=8u l=1.3u
XCt   tap   vss   cap_cmim w=18u l=18u          $ 0.5 pF keeps the tap quiet

* ----------------------------------------------------------------------------
* Limiting stage
* ----------------------------------------------------------------------------
XQ1   outn  ckp   tail vss npn13G2 Nx=2
XQ2   outp  ckn   tail vss npn13G2 Nx=2
XRl1  vcc   outp  vss  rppd w=4u l=2u           $ 147 ohm
XRl2  vcc   outn  vss  rppd w=4u l=2u

* ----------------------------------------------------------------------------
* Tail and bias
* ----------------------------------------------------------------------------
* The tail mirrors ibias, so its current does not follow the bench's common
* mode. It is an hv nMOS because the tail node sits one VBE below the high
* input level (1.25 to 1.52 V), beyond sg13_lv, and an npn tail biased from
* ibias saturated while VCC ramped up.
XMb   ibias ibias vss  vss  sg13_hv_nmos w=1u  l=0.5u ng=1      $ 50 uA reference diode, pin 1.1 to 1.4 V
XMt   tail  ibias vss  vss  sg13_hv_nmos w=36u l=0.5u ng=36     $ 1.8 mA, 257 to 294 mV swing

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
XWip  ckp   vss   cparasitic c=8f
XWin  ckn   vss   cparasitic c=8f
XWop  outp  vss   cparasitic c=15f
XWon  outn  vss   cparasitic c=15f

.ends clkrx
