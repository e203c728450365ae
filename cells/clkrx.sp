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
XRl1  vcc   outp  vss  rppd w=4u l=2u           $ 147 ohm, 265 mV at 1.8 mA
XRl2  vcc   outn  vss  rppd w=4u l=2u

* ----------------------------------------------------------------------------
* Tail and bias
* ----------------------------------------------------------------------------
* The tail is a resistor because an npn tail biased from ibias saturates
* while VCC ramps up. The bench sets the input common mode, so the tail
* node sits one VBE below it. ibias is only terminated, so the bias output
* stays in its working range.
XRt   tail  vss   vss  rppd w=4u l=11.9u        $ 790 ohm, 1.8 mA at 1.42 V
XQb   ibias ibias eb   vss npn13G2 Nx=1
XRb   eb    vss   vss  rppd w=1u l=19u          $ 5 k

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
XWip  ckp   vss   cparasitic c=8f
XWin  ckn   vss   cparasitic c=8f
XWop  outp  vss   cparasitic c=15f
XWon  outn  vss   cparasitic c=15f

.ends clkrx
