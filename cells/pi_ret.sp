* ============================================================================
* cells/pi_ret.sp : interpolator code retiming bank
* ============================================================================
.subckt pi_ret ds0 ds1 dw0 dw1 dw2 dw3 dw4 wck s0 s1 w0 w1 w2 w3 w4 vdd vss

* ----------------------------------------------------------------------------
* Local clock
* ----------------------------------------------------------------------------
* The bank captures on the falling edge of wck. The logic launches the code
* on the rising edge, so setup and hold to the logic are both about half a
* word (1.6 ns) at every corner and for every code offset. wck is pi_e0's
* output divided by eight, so its falling edge is a fixed phase of that output.
*
* ckd follows wck and ckb is its complement. The two paths are matched as in
* the deserialiser, because skew between them at the pass gates kicks the
* stored nodes past the rails. All seven flops hang on the same two nets.
XMck0n   ckn    wck    vss    vss  sg13_lv_nmos w=1.5u   l=0.13u ng=1     $ about 5 fF on the word clock net, ckn slow enough for ck1 at ff
XMck0p   ckn    wck    vdd    vdd  sg13_lv_pmos w=3u     l=0.13u ng=1
XMck1n   ckx    ckn    vss    vss  sg13_lv_nmos w=2u     l=0.13u ng=2
XMck1p   ckx    ckn    vdd    vdd  sg13_lv_pmos w=4u     l=0.13u ng=2
XMck2n   cky    vdd    ckn    vss  sg13_lv_nmos w=3u     l=0.13u ng=2     $ pass gate, matches the delay of ck1
XMck2p   cky    vss    ckn    vdd  sg13_lv_pmos w=3u     l=0.13u ng=2
XMck3n   ckb    ckx    vss    vss  sg13_lv_nmos w=6u     l=0.13u ng=4     $ 54 unit slices, about 44 fF of gates a phase
XMck3p   ckb    ckx    vdd    vdd  sg13_lv_pmos w=12u    l=0.13u ng=4
XMck4n   ckd    cky    vss    vss  sg13_lv_nmos w=6u     l=0.13u ng=4
XMck4p   ckd    cky    vdd    vdd  sg13_lv_pmos w=12u    l=0.13u ng=4
XMck5n   ckb    ckd    vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1     $ weak cross-coupled pair aligns ckd and ckb
XMck5p   ckb    ckd    vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1
XMck6n   ckd    ckb    vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1
XMck6p   ckd    ckb    vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1

* ----------------------------------------------------------------------------
* Flops and pin drivers
* ----------------------------------------------------------------------------
* Each slice is a code pin filter, a master-slave pass-gate flop with static
* keepers and a two-inverter driver. Every slice is m copies of one unit
* slice, one for each 0.5 um of rppd width in the interpolator pin filters it
* drives (2 for w0, 4 for w1 and w2, 8 for w3, 16 for w4, 2 for s0 and 18 for
* s1). Every pin then sees the same ratio of driver to filter resistance and
* every node the same load per copy, so the seven outputs cross within about
* 8 ps in both directions at every corner. Copies
* are used, not fingers, because the drain area per finger of a multi-finger
* device differs from that of a single one. The drivers add about a tenth to
* the 60 ps pin filters.
*
* An inverter kicks its output past the rail through its gate-drain
* capacitance before it switches, by about 2.5 mV for each V/ns of its
* input's steepest slope at ff, whatever its width. Every stage is therefore
* a weak driver into a heavy gate, as in the deserialiser, so the internal
* edges stay slow. The code pins are filtered like the interpolator's own
* pins, because a fast code edge through the 49 open master pass gates
* lifted ckd 0.11 V past vdd. The slow edges cost about 85 ps of
* clock-to-output delay at ff and 165 ps at ss.
*
* The slave inverter sets the balance of rising and falling outputs, since
* its heavy load makes it the slowest stage. At ss 0.05 um more or less on
* its pMOS moves the two directions apart by about 16 ps.

* Weight bit 0, 2 units
XRw0i    dw0    w0mi   vss    rppd              w=1u     l=12.6u                  $ 3.35 k, 60 ps with the cap
XCw0i    w0mi   vss           cap_cmim          w=2u     l=4u
XMw0an   w0ma   ckd    w0mi   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=2          $ master pass gate, open while wck is high
XMw0ap   w0ma   ckb    w0mi   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=2
XMw0bn   w0mb   w0ma   vss    vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=2          $ weak, its output edge stays slow
XMw0bp   w0mb   w0ma   vdd    vdd  sg13_lv_pmos w=0.3u   l=0.13u ng=1 m=2
XMw0cn   w0mc   w0mb   vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1 m=2          $ heavy keeper slows the stage before it
XMw0cp   w0mc   w0mb   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 m=2
XMw0dn   w0ma   ckb    w0mc   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=2
XMw0dp   w0ma   ckd    w0mc   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=2
XMw0en   w0sa   ckb    w0mb   vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1 m=2          $ slave pass gate, open while wck is low
XMw0ep   w0sa   ckd    w0mb   vdd  sg13_lv_pmos w=0.3u   l=0.13u ng=1 m=2
XMw0fn   w0sb   w0sa   vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1 m=2          $ 0.465 um balances rising and falling outputs
XMw0fp   w0sb   w0sa   vdd    vdd  sg13_lv_pmos w=0.465u l=0.13u ng=1 m=2
XMw0gn   w0sc   w0sb   vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1 m=2          $ heavy keeper, a lighter one let sb kick sc 50 mV at ff
XMw0gp   w0sc   w0sb   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 m=2
XMw0hn   w0sa   ckd    w0sc   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=2
XMw0hp   w0sa   ckb    w0sc   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=2
XMw0in   w0so   w0sb   vss    vss  sg13_lv_nmos w=0.25u  l=0.13u ng=1 m=2          $ a fifth of the next stage, so the output kick stays near 35 mV
XMw0ip   w0so   w0sb   vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1 m=2
XMw0jn   w0     w0so   vss    vss  sg13_lv_nmos w=1.5u   l=0.13u ng=1 m=2          $ about 700 ohm a copy, a tenth of a unit pin filter
XMw0jp   w0     w0so   vdd    vdd  sg13_lv_pmos w=3u     l=0.13u ng=1 m=2

* Weight bit 1, 4 units
XRw1i    dw1    w1mi   vss    rppd              w=2u     l=12.6u
XCw1i    w1mi   vss           cap_cmim          w=2u     l=8u
XMw1an   w1ma   ckd    w1mi   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=4
XMw1ap   w1ma   ckb    w1mi   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=4
XMw1bn   w1mb   w1ma   vss    vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=4
XMw1bp   w1mb   w1ma   vdd    vdd  sg13_lv_pmos w=0.3u   l=0.13u ng=1 m=4
XMw1cn   w1mc   w1mb   vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1 m=4
XMw1cp   w1mc   w1mb   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 m=4
XMw1dn   w1ma   ckb    w1mc   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=4
XMw1dp   w1ma   ckd    w1mc   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=4
XMw1en   w1sa   ckb    w1mb   vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1 m=4
XMw1ep   w1sa   ckd    w1mb   vdd  sg13_lv_pmos w=0.3u   l=0.13u ng=1 m=4
XMw1fn   w1sb   w1sa   vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1 m=4
XMw1fp   w1sb   w1sa   vdd    vdd  sg13_lv_pmos w=0.465u l=0.13u ng=1 m=4
XMw1gn   w1sc   w1sb   vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1 m=4
XMw1gp   w1sc   w1sb   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 m=4
XMw1hn   w1sa   ckd    w1sc   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=4
XMw1hp   w1sa   ckb    w1sc   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=4
XMw1in   w1so   w1sb   vss    vss  sg13_lv_nmos w=0.25u  l=0.13u ng=1 m=4
XMw1ip   w1so   w1sb   vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1 m=4
XMw1jn   w1     w1so   vss    vss  sg13_lv_nmos w=1.5u   l=0.13u ng=1 m=4
XMw1jp   w1     w1so   vdd    vdd  sg13_lv_pmos w=3u     l=0.13u ng=1 m=4

* Weight bit 2, 4 units
XRw2i    dw2    w2mi   vss    rppd              w=2u     l=12.6u
XCw2i    w2mi   vss           cap_cmim          w=2u     l=8u
XMw2an   w2ma   ckd    w2mi   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=4
XMw2ap   w2ma   ckb    w2mi   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=4
XMw2bn   w2mb   w2ma   vss    vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=4
XMw2bp   w2mb   w2ma   vdd    vdd  sg13_lv_pmos w=0.3u   l=0.13u ng=1 m=4
XMw2cn   w2mc   w2mb   vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1 m=4
XMw2cp   w2mc   w2mb   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 m=4
XMw2dn   w2ma   ckb    w2mc   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=4
XMw2dp   w2ma   ckd    w2mc   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=4
XMw2en   w2sa   ckb    w2mb   vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1 m=4
XMw2ep   w2sa   ckd    w2mb   vdd  sg13_lv_pmos w=0.3u   l=0.13u ng=1 m=4
XMw2fn   w2sb   w2sa   vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1 m=4
XMw2fp   w2sb   w2sa   vdd    vdd  sg13_lv_pmos w=0.465u l=0.13u ng=1 m=4
XMw2gn   w2sc   w2sb   vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1 m=4
XMw2gp   w2sc   w2sb   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 m=4
XMw2hn   w2sa   ckd    w2sc   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=4
XMw2hp   w2sa   ckb    w2sc   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=4
XMw2in   w2so   w2sb   vss    vss  sg13_lv_nmos w=0.25u  l=0.13u ng=1 m=4
XMw2ip   w2so   w2sb   vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1 m=4
XMw2jn   w2     w2so   vss    vss  sg13_lv_nmos w=1.5u   l=0.13u ng=1 m=4
XMw2jp   w2     w2so   vdd    vdd  sg13_lv_pmos w=3u     l=0.13u ng=1 m=4

* Weight bit 3, 8 units
XRw3i    dw3    w3mi   vss    rppd              w=4u     l=12.6u
XCw3i    w3mi   vss           cap_cmim          w=2u     l=16u
XMw3an   w3ma   ckd    w3mi   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=8
XMw3ap   w3ma   ckb    w3mi   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=8
XMw3bn   w3mb   w3ma   vss    vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=8
XMw3bp   w3mb   w3ma   vdd    vdd  sg13_lv_pmos w=0.3u   l=0.13u ng=1 m=8
XMw3cn   w3mc   w3mb   vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1 m=8
XMw3cp   w3mc   w3mb   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 m=8
XMw3dn   w3ma   ckb    w3mc   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=8
XMw3dp   w3ma   ckd    w3mc   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=8
XMw3en   w3sa   ckb    w3mb   vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1 m=8
XMw3ep   w3sa   ckd    w3mb   vdd  sg13_lv_pmos w=0.3u   l=0.13u ng=1 m=8
XMw3fn   w3sb   w3sa   vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1 m=8
XMw3fp   w3sb   w3sa   vdd    vdd  sg13_lv_pmos w=0.465u l=0.13u ng=1 m=8
XMw3gn   w3sc   w3sb   vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1 m=8
XMw3gp   w3sc   w3sb   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 m=8
XMw3hn   w3sa   ckd    w3sc   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=8
XMw3hp   w3sa   ckb    w3sc   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=8
XMw3in   w3so   w3sb   vss    vss  sg13_lv_nmos w=0.25u  l=0.13u ng=1 m=8
XMw3ip   w3so   w3sb   vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1 m=8
XMw3jn   w3     w3so   vss    vss  sg13_lv_nmos w=1.5u   l=0.13u ng=1 m=8
XMw3jp   w3     w3so   vdd    vdd  sg13_lv_pmos w=3u     l=0.13u ng=1 m=8

* Weight bit 4, 16 units
XRw4i    dw4    w4mi   vss    rppd              w=8u     l=12.6u
XCw4i    w4mi   vss           cap_cmim          w=2u     l=32u
XMw4an   w4ma   ckd    w4mi   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=16
XMw4ap   w4ma   ckb    w4mi   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=16
XMw4bn   w4mb   w4ma   vss    vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=16
XMw4bp   w4mb   w4ma   vdd    vdd  sg13_lv_pmos w=0.3u   l=0.13u ng=1 m=16
XMw4cn   w4mc   w4mb   vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1 m=16
XMw4cp   w4mc   w4mb   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 m=16
XMw4dn   w4ma   ckb    w4mc   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=16
XMw4dp   w4ma   ckd    w4mc   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=16
XMw4en   w4sa   ckb    w4mb   vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1 m=16
XMw4ep   w4sa   ckd    w4mb   vdd  sg13_lv_pmos w=0.3u   l=0.13u ng=1 m=16
XMw4fn   w4sb   w4sa   vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1 m=16
XMw4fp   w4sb   w4sa   vdd    vdd  sg13_lv_pmos w=0.465u l=0.13u ng=1 m=16
XMw4gn   w4sc   w4sb   vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1 m=16
XMw4gp   w4sc   w4sb   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 m=16
XMw4hn   w4sa   ckd    w4sc   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=16
XMw4hp   w4sa   ckb    w4sc   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=16
XMw4in   w4so   w4sb   vss    vss  sg13_lv_nmos w=0.25u  l=0.13u ng=1 m=16
XMw4ip   w4so   w4sb   vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1 m=16
XMw4jn   w4     w4so   vss    vss  sg13_lv_nmos w=1.5u   l=0.13u ng=1 m=16
XMw4jp   w4     w4so   vdd    vdd  sg13_lv_pmos w=3u     l=0.13u ng=1 m=16

* Quadrant bit 0, 2 units for the xor's pin filter
XRs0i    ds0    s0mi   vss    rppd              w=1u     l=12.6u
XCs0i    s0mi   vss           cap_cmim          w=2u     l=4u
XMs0an   s0ma   ckd    s0mi   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=2
XMs0ap   s0ma   ckb    s0mi   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=2
XMs0bn   s0mb   s0ma   vss    vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=2
XMs0bp   s0mb   s0ma   vdd    vdd  sg13_lv_pmos w=0.3u   l=0.13u ng=1 m=2
XMs0cn   s0mc   s0mb   vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1 m=2
XMs0cp   s0mc   s0mb   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 m=2
XMs0dn   s0ma   ckb    s0mc   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=2
XMs0dp   s0ma   ckd    s0mc   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=2
XMs0en   s0sa   ckb    s0mb   vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1 m=2
XMs0ep   s0sa   ckd    s0mb   vdd  sg13_lv_pmos w=0.3u   l=0.13u ng=1 m=2
XMs0fn   s0sb   s0sa   vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1 m=2
XMs0fp   s0sb   s0sa   vdd    vdd  sg13_lv_pmos w=0.465u l=0.13u ng=1 m=2
XMs0gn   s0sc   s0sb   vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1 m=2
XMs0gp   s0sc   s0sb   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 m=2
XMs0hn   s0sa   ckd    s0sc   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=2
XMs0hp   s0sa   ckb    s0sc   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=2
XMs0in   s0so   s0sb   vss    vss  sg13_lv_nmos w=0.25u  l=0.13u ng=1 m=2
XMs0ip   s0so   s0sb   vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1 m=2
XMs0jn   s0     s0so   vss    vss  sg13_lv_nmos w=1.5u   l=0.13u ng=1 m=2
XMs0jp   s0     s0so   vdd    vdd  sg13_lv_pmos w=3u     l=0.13u ng=1 m=2

* Quadrant bit 1, 18 units for the Q sign's pin filter and the xor's
XRs1i    ds1    s1mi   vss    rppd              w=9u     l=12.6u
XCs1i    s1mi   vss           cap_cmim          w=4u     l=18u
XMs1an   s1ma   ckd    s1mi   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=18
XMs1ap   s1ma   ckb    s1mi   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=18
XMs1bn   s1mb   s1ma   vss    vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=18
XMs1bp   s1mb   s1ma   vdd    vdd  sg13_lv_pmos w=0.3u   l=0.13u ng=1 m=18
XMs1cn   s1mc   s1mb   vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1 m=18
XMs1cp   s1mc   s1mb   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 m=18
XMs1dn   s1ma   ckb    s1mc   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=18
XMs1dp   s1ma   ckd    s1mc   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=18
XMs1en   s1sa   ckb    s1mb   vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1 m=18
XMs1ep   s1sa   ckd    s1mb   vdd  sg13_lv_pmos w=0.3u   l=0.13u ng=1 m=18
XMs1fn   s1sb   s1sa   vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1 m=18
XMs1fp   s1sb   s1sa   vdd    vdd  sg13_lv_pmos w=0.465u l=0.13u ng=1 m=18
XMs1gn   s1sc   s1sb   vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1 m=18
XMs1gp   s1sc   s1sb   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 m=18
XMs1hn   s1sa   ckd    s1sc   vss  sg13_lv_nmos w=0.15u  l=0.13u ng=1 m=18
XMs1hp   s1sa   ckb    s1sc   vdd  sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=18
XMs1in   s1so   s1sb   vss    vss  sg13_lv_nmos w=0.25u  l=0.13u ng=1 m=18
XMs1ip   s1so   s1sb   vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1 m=18
XMs1jn   s1     s1so   vss    vss  sg13_lv_nmos w=1.5u   l=0.13u ng=1 m=18
XMs1jp   s1     s1so   vdd    vdd  sg13_lv_pmos w=3u     l=0.13u ng=1 m=18

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
XWckd    ckd    vss    cparasitic c=10f
XWckb    ckb    vss    cparasitic c=10f
XWw0     w0     vss    cparasitic c=2f
XWw1     w1     vss    cparasitic c=2f
XWw2     w2     vss    cparasitic c=2f
XWw3     w3     vss    cparasitic c=2f
XWw4     w4     vss    cparasitic c=2f
XWs0     s0     vss    cparasitic c=2f
XWs1     s1     vss    cparasitic c=2f

.ends pi_ret
