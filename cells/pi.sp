* ============================================================================
* cells/pi.sp : I/Q CML phase interpolator with restoring buffer
* ============================================================================
.subckt pi ip in qp qn outp outn s0 s1 w0 w1 w2 w3 w4 ibias vcc vdd vss

* ----------------------------------------------------------------------------
* Interpolating pairs
* ----------------------------------------------------------------------------
XQip1 sumn  ip    tip   vss npn13G2 Nx=1          $ 1.7 mA at most, smallest device
XQip2 sump  in    tip   vss npn13G2 Nx=1
XQin1 sump  ip    tin   vss npn13G2 Nx=1
XQin2 sumn  in    tin   vss npn13G2 Nx=1
XQqp1 sumn  qp    tqp   vss npn13G2 Nx=1
XQqp2 sump  qn    tqp   vss npn13G2 Nx=1
XQqn1 sump  qp    tqn   vss npn13G2 Nx=1
XQqn2 sumn  qn    tqn   vss npn13G2 Nx=1

* Tail cascodes hold the switch nodes near 0.65 V, below the thin-oxide limit
XQcip tip   vcs   cip   vss npn13G2 Nx=2          $ keeps VBE spread small over 1 to 33 units
XQcin tin   vcs   cin   vss npn13G2 Nx=2
XQcqp tqp   vcs   cqp   vss npn13G2 Nx=2
XQcqn tqn   vcs   cqn   vss npn13G2 Nx=2

* ----------------------------------------------------------------------------
* Summing node
* ----------------------------------------------------------------------------
XRsp  vcc   sump  vss  rppd w=4u l=2.9u         $ 190 ohm
XRsn  vcc   sumn  vss  rppd w=4u l=2.9u
* Cs is drawn as two halves with their plates crossed, so sump and sumn each
* carry one top and one bottom plate
XCsa  sump  sumn  cap_cmim w=16u l=8u           $ one pole near 165 ps, 140 ps at ff
XCsb  sumn  sump  cap_cmim w=16u l=8u

* ----------------------------------------------------------------------------
* Sign switches
* ----------------------------------------------------------------------------
XMsip cip   gip   ibus  vss sg13_lv_nmos w=32u l=0.13u ng=8
XMsin cin   gin   ibus  vss sg13_lv_nmos w=32u l=0.13u ng=8
XMsqp cqp   gqp   qbus  vss sg13_lv_nmos w=32u l=0.13u ng=8
XMsqn cqn   gqn   qbus  vss sg13_lv_nmos w=32u l=0.13u ng=8

* Half-size dummies gated by the opposite sign cancel the gate charge that a
* sign change would otherwise push through the idle pairs at a boundary
XMdip cip   gin   cip   vss sg13_lv_nmos w=16u l=0.13u ng=4
XMdin cin   gip   cin   vss sg13_lv_nmos w=16u l=0.13u ng=4
XMdqp cqp   gqn   cqp   vss sg13_lv_nmos w=16u l=0.13u ng=4
XMdqn cqn   gqp   cqn   vss sg13_lv_nmos w=16u l=0.13u ng=4

* ----------------------------------------------------------------------------
* Weight switches and unit sources
* ----------------------------------------------------------------------------
* Every weight is drawn as unit cells, one 50 uA source with its own I and Q
* switch, so each unit has a source node of its own and the units of a weight
* sit apart in the common-centroid array.
XMfi  ibus  gfi   nf    vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMfq  qbus  gfq   nf    vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMf   nf    ibias vss   vss sg13_lv_nmos w=2u l=1u ng=1   $ 50 uA unit, a copy of the bias diode

* Weight bit 0, 1 unit
XM0i_1  ibus  g0i   n0_1   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM0q_1  qbus  g0q   n0_1   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM0_1   n0_1   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1

* Weight bit 1, 2 units
XM1i_1  ibus  g1i   n1_1   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM1q_1  qbus  g1q   n1_1   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM1_1   n1_1   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM1i_2  ibus  g1i   n1_2   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM1q_2  qbus  g1q   n1_2   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM1_2   n1_2   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1

* Weight bit 2, 4 units
XM2i_1  ibus  g2i   n2_1   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM2q_1  qbus  g2q   n2_1   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM2_1   n2_1   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM2i_2  ibus  g2i   n2_2   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM2q_2  qbus  g2q   n2_2   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM2_2   n2_2   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM2i_3  ibus  g2i   n2_3   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM2q_3  qbus  g2q   n2_3   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM2_3   n2_3   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM2i_4  ibus  g2i   n2_4   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM2q_4  qbus  g2q   n2_4   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM2_4   n2_4   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1

* Weight bit 3, 8 units
XM3i_1  ibus  g3i   n3_1   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3q_1  qbus  g3q   n3_1   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3_1   n3_1   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM3i_2  ibus  g3i   n3_2   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3q_2  qbus  g3q   n3_2   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3_2   n3_2   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM3i_3  ibus  g3i   n3_3   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3q_3  qbus  g3q   n3_3   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3_3   n3_3   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM3i_4  ibus  g3i   n3_4   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3q_4  qbus  g3q   n3_4   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3_4   n3_4   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM3i_5  ibus  g3i   n3_5   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3q_5  qbus  g3q   n3_5   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3_5   n3_5   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM3i_6  ibus  g3i   n3_6   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3q_6  qbus  g3q   n3_6   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3_6   n3_6   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM3i_7  ibus  g3i   n3_7   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3q_7  qbus  g3q   n3_7   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3_7   n3_7   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM3i_8  ibus  g3i   n3_8   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3q_8  qbus  g3q   n3_8   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3_8   n3_8   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1

* Weight bit 4, 16 units
XM4i_1  ibus  g4i   n4_1   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4q_1  qbus  g4q   n4_1   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4_1   n4_1   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM4i_2  ibus  g4i   n4_2   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4q_2  qbus  g4q   n4_2   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4_2   n4_2   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM4i_3  ibus  g4i   n4_3   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4q_3  qbus  g4q   n4_3   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4_3   n4_3   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM4i_4  ibus  g4i   n4_4   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4q_4  qbus  g4q   n4_4   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4_4   n4_4   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM4i_5  ibus  g4i   n4_5   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4q_5  qbus  g4q   n4_5   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4_5   n4_5   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM4i_6  ibus  g4i   n4_6   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4q_6  qbus  g4q   n4_6   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4_6   n4_6   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM4i_7  ibus  g4i   n4_7   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4q_7  qbus  g4q   n4_7   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4_7   n4_7   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM4i_8  ibus  g4i   n4_8   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4q_8  qbus  g4q   n4_8   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4_8   n4_8   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM4i_9  ibus  g4i   n4_9   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4q_9  qbus  g4q   n4_9   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4_9   n4_9   ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM4i_10 ibus  g4i   n4_10  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4q_10 qbus  g4q   n4_10  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4_10  n4_10  ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM4i_11 ibus  g4i   n4_11  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4q_11 qbus  g4q   n4_11  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4_11  n4_11  ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM4i_12 ibus  g4i   n4_12  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4q_12 qbus  g4q   n4_12  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4_12  n4_12  ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM4i_13 ibus  g4i   n4_13  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4q_13 qbus  g4q   n4_13  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4_13  n4_13  ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM4i_14 ibus  g4i   n4_14  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4q_14 qbus  g4q   n4_14  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4_14  n4_14  ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM4i_15 ibus  g4i   n4_15  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4q_15 qbus  g4q   n4_15  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4_15  n4_15  ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1
XM4i_16 ibus  g4i   n4_16  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4q_16 qbus  g4q   n4_16  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4_16  n4_16  ibias vss    vss sg13_lv_nmos w=2u l=1u ng=1

* One unit held in every cascode keeps the idle bus and the unselected sign
* node near their working voltage. The four units cancel at the summing node.
XMkip cip   ibias vss   vss sg13_lv_nmos w=2u l=1u ng=1
XMkin cin   ibias vss   vss sg13_lv_nmos w=2u l=1u ng=1
XMkqp cqp   ibias vss   vss sg13_lv_nmos w=2u l=1u ng=1
XMkqn cqn   ibias vss   vss sg13_lv_nmos w=2u l=1u ng=1

* Dummy sources at both ends of each array row and beside the held units,
* with every terminal on vss, so every unit sees the same neighbours
XMe1   vss   vss   vss   vss sg13_lv_nmos w=2u l=1u ng=1
XMe2   vss   vss   vss   vss sg13_lv_nmos w=2u l=1u ng=1
XMe3   vss   vss   vss   vss sg13_lv_nmos w=2u l=1u ng=1
XMe4   vss   vss   vss   vss sg13_lv_nmos w=2u l=1u ng=1
XMe5   vss   vss   vss   vss sg13_lv_nmos w=2u l=1u ng=1
XMe6   vss   vss   vss   vss sg13_lv_nmos w=2u l=1u ng=1
XMe7   vss   vss   vss   vss sg13_lv_nmos w=2u l=1u ng=1
XMe8   vss   vss   vss   vss sg13_lv_nmos w=2u l=1u ng=1
XMe9   vss   vss   vss   vss sg13_lv_nmos w=2u l=1u ng=1

* ----------------------------------------------------------------------------
* Code decode
* ----------------------------------------------------------------------------
* Code n = 32 q + k arrives as s1 s0 = q and w4..w0 = k for even q or 31 - k
* for odd q. A set w bit steers its units to Q, s0 set moves the fixed unit
* to Q, s1 inverts Q and s1 xor s0 inverts I, so a quadrant boundary moves
* only the fixed unit and one sign.
*
* Every weight switch gate swings between 0.55 VDD and VDD through an rppd
* divider and cap_cmim, with a time constant near 150 ps. The raised low
* level keeps both switches of a pair conducting where their gates cross,
* near 0.93 V, so the unit sources keep their drain voltage, and the slow
* ramps spread a code change over time. With a VDD/3 low level the 31 units
* of a carry crossed near 0.8 V, their drains fell by 0.19 V and the total
* current dipped by a fifth, which moved the first output edge after a
* retimed carry by up to 2.8 codes at ss.
*
* The five bits must cross at the same time in both directions. The drawn
* wiring does not scale with the bit: it adds 5 to 13 fF to each node of bit
* 0 and 12 to 27 fF to those of bit 4, so a plain scaled copy of bit 0
* crossed about 300 ps after bit 4 in the extracted cell. The decode of the
* lower bits is therefore sized up against its wiring. The inverters and
* divider resistors of bits 0, 1, 2 and 3 are 3, 2, 1.6 and 1.15 times as
* wide as a scaled copy, which keeps the gate levels, and bits 0 and 1 take
* the pin filter resistors of bits 1 and 2. The pin filter cap_cmim of bits
* 0 and 1 is cut, and bit 0 uses a MIM near the kit's smallest for its
* filter and gates. Bit 0 keeps 10% less divider resistance, and the gate
* cap_cmim of bits 2, 3 and 4 is trimmed to 7.4, 17.5 and 37 um long,
* because their wide resistors are relatively fast. Behind equal 100 ohm
* sources every switch pair of the extracted cell then crosses within 4 ps
* of the five bits' mean at tt. Behind drivers scaled like the retiming
* bank bit 0 crosses 12 to 15 ps after the mean and bit 4 11 to 12 ps
* before it, because bits 0 and 1 see a larger share of driver resistance.
* The bits are aligned for the equal sources, since an alignment for the
* bank cost four monotonic codes at tt and did not lower the displacement
* of the retimed carries.
*
* In the hand-placed layout the gate lines run from the decode beside the
* array to unit cells spread over it, and add 12 to 54 fF to each gate node,
* which lengthens each bit's divider time constant by about 44 to 58 ps, 76 ps
* on bit 1. Bit 0 is already at the kit's smallest cap_cmim, so bit 1's are
* cut to match. The gate cap_cmim of bits 2, 3 and 4 is shortened, so that
* these bits lead bit 0 by another 5 to 15 ps. The retimed carries moved
* 1.84 codes at tt this way, against 2.36 with the caps kept and 2.77 with
* them lengthened by the same amount.
* The fixed unit gains about 40 ps and the sign gates 10 to 25 ps.
*
* The fixed unit keeps a VDD/3 low level (4 k and 8 k), since its gates are
* timed to the sign gates. The sign dividers set 0.55 VDD as the low level,
* and their caps match the sign gates to the fixed unit. The pin filters
* keep a fast driver edge from kicking the first inverters beyond the rails.

* Weight bit 0
XRf0  w0    w0f   vss  rppd w=1u l=12.6u        $ 3.35 k
XCf0  w0f   vss   cap_cmim w=1.15u l=1.15u
XMb0n b0    w0f   vss   vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMb0p b0    w0f   vdd   vdd sg13_lv_pmos w=1.35u l=0.13u ng=1
XM0qn d0q   b0    vss   vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XM0qp d0q   b0    vdd   vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
XR0qd d0q   g0q   vss  rppd w=1.5u l=57.3u      $ 10 k, with 8 k to VDD a 0.55 VDD low
XR0qu g0q   vdd   vss  rppd w=1.5u l=46.9u
XC0q  g0q   vss   cap_cmim w=1.15u l=1.15u
XM0in d0i   w0f   vss   vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XM0ip d0i   w0f   vdd   vdd sg13_lv_pmos w=1.35u l=0.13u ng=1
XR0id d0i   g0i   vss  rppd w=1.5u l=57.3u
XR0iu g0i   vdd   vss  rppd w=1.5u l=46.9u
XC0i  g0i   vss   cap_cmim w=1.15u l=1.15u

* Weight bit 1
XRf1  w1    w1f   vss  rppd w=2u l=12.6u
XCf1  w1f   vss   cap_cmim w=2u l=2.4u
XMb1n b1    w1f   vss   vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XMb1p b1    w1f   vdd   vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
XM1qn d1q   b1    vss   vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XM1qp d1q   b1    vdd   vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XR1qd d1q   g1q   vss  rppd w=2u l=63.7u        $ 8.3 k
XR1qu g1q   vdd   vss  rppd w=2u l=52.1u
XC1q  g1q   vss   cap_cmim w=1.15u l=1.15u     $ was 2u x 3u, cut to cross with the other bits
XM1in d1i   w1f   vss   vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XM1ip d1i   w1f   vdd   vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
XR1id d1i   g1i   vss  rppd w=2u l=63.7u
XR1iu g1i   vdd   vss  rppd w=2u l=52.1u
XC1i  g1i   vss   cap_cmim w=2u l=1.35u        $ was 2u x 3u, cut to cross with the other bits

* Weight bit 2
XRf2  w2    w2f   vss  rppd w=2u l=12.6u
XCf2  w2f   vss   cap_cmim w=2u l=8u
XMb2n b2    w2f   vss   vss sg13_lv_nmos w=1.92u l=0.13u ng=4
XMb2p b2    w2f   vdd   vdd sg13_lv_pmos w=2.88u l=0.13u ng=4
XM2qn d2q   b2    vss   vss sg13_lv_nmos w=1.92u l=0.13u ng=4
XM2qp d2q   b2    vdd   vdd sg13_lv_pmos w=3.84u l=0.13u ng=4
XR2qd d2q   g2q   vss  rppd w=3.2u l=63.7u
XR2qu g2q   vdd   vss  rppd w=3.2u l=52.1u
XC2q  g2q   vss   cap_cmim w=2u l=6.5u       $ 7.4u before the gate lines, shortened for the retimed carries
XM2in d2i   w2f   vss   vss sg13_lv_nmos w=1.92u l=0.13u ng=4
XM2ip d2i   w2f   vdd   vdd sg13_lv_pmos w=2.88u l=0.13u ng=4
XR2id d2i   g2i   vss  rppd w=3.2u l=63.7u
XR2iu g2i   vdd   vss  rppd w=3.2u l=52.1u
XC2i  g2i   vss   cap_cmim w=2u l=6.4u       $ 7.4u before the gate lines, shortened for the retimed carries

* Weight bit 3
XRf3  w3    w3f   vss  rppd w=4u l=12.6u
XCf3  w3f   vss   cap_cmim w=2u l=16u
XMb3n b3    w3f   vss   vss sg13_lv_nmos w=2.8u l=0.13u ng=8
XMb3p b3    w3f   vdd   vdd sg13_lv_pmos w=4.16u l=0.13u ng=8
XM3qn d3q   b3    vss   vss sg13_lv_nmos w=2.8u l=0.13u ng=8
XM3qp d3q   b3    vdd   vdd sg13_lv_pmos w=5.52u l=0.13u ng=8
XR3qd d3q   g3q   vss  rppd w=4.6u l=63.7u
XR3qu g3q   vdd   vss  rppd w=4.6u l=52.1u
XC3q  g3q   vss   cap_cmim w=2u l=16.3u      $ 17.5u before the gate lines, shortened for the retimed carries
XM3in d3i   w3f   vss   vss sg13_lv_nmos w=2.8u l=0.13u ng=8
XM3ip d3i   w3f   vdd   vdd sg13_lv_pmos w=4.16u l=0.13u ng=8
XR3id d3i   g3i   vss  rppd w=4.6u l=63.7u
XR3iu g3i   vdd   vss  rppd w=4.6u l=52.1u
XC3i  g3i   vss   cap_cmim w=2u l=15.2u      $ 17.5u before the gate lines, shortened for the retimed carries

* Weight bit 4
XRf4  w4    w4f   vss  rppd w=8u l=12.6u
XCf4  w4f   vss   cap_cmim w=2u l=32u
XMb4n b4    w4f   vss   vss sg13_lv_nmos w=4.8u l=0.13u ng=16
XMb4p b4    w4f   vdd   vdd sg13_lv_pmos w=7.2u l=0.13u ng=16
XM4qn d4q   b4    vss   vss sg13_lv_nmos w=4.8u l=0.13u ng=16
XM4qp d4q   b4    vdd   vdd sg13_lv_pmos w=9.6u l=0.13u ng=16
XR4qd d4q   g4q   vss  rppd w=8u l=63.7u
XR4qu g4q   vdd   vss  rppd w=8u l=52.1u
XC4q  g4q   vss   cap_cmim w=2u l=32.4u      $ 37u before the gate lines, shortened for the retimed carries
XM4in d4i   w4f   vss   vss sg13_lv_nmos w=4.8u l=0.13u ng=16
XM4ip d4i   w4f   vdd   vdd sg13_lv_pmos w=7.2u l=0.13u ng=16
XR4id d4i   g4i   vss  rppd w=8u l=63.7u
XR4iu g4i   vdd   vss  rppd w=8u l=52.1u
XC4i  g4i   vss   cap_cmim w=2u l=31.7u      $ 37u before the gate lines, shortened for the retimed carries

* Q sign, scaled like a 16-unit bit. Its first inverter is twice that and
* its filter cap_cmim a third, against the 60 fF of wiring on s1f and bs1.
XRfs1 s1    s1f   vss  rppd w=8u l=12.6u
XCfs1 s1f   vss   cap_cmim w=4.5u l=4.5u
XMbs1n bs1  s1f   vss   vss sg13_lv_nmos w=9.6u l=0.13u ng=16
XMbs1p bs1  s1f   vdd   vdd sg13_lv_pmos w=14.4u l=0.13u ng=16
XMqnn dqn   bs1   vss   vss sg13_lv_nmos w=4.8u l=0.13u ng=16
XMqnp dqn   bs1   vdd   vdd sg13_lv_pmos w=9.6u l=0.13u ng=16
XRqnd dqn   gqn   vss  rppd w=8u l=64.2u
XRqnu gqn   vdd   vss  rppd w=8u l=52.5u
XCqn  gqn   vss   cap_cmim w=11u l=11u
XMqpn dqp   s1f   vss   vss sg13_lv_nmos w=4.8u l=0.13u ng=16
XMqpp dqp   s1f   vdd   vdd sg13_lv_pmos w=7.2u l=0.13u ng=16
XRqpd dqp   gqp   vss  rppd w=8u l=64.2u
XRqpu gqp   vdd   vss  rppd w=8u l=52.5u
XCqp  gqp   vss   cap_cmim w=11u l=11u

* I sign from s1 xor s0, with its own pin filters
XRx0  s0    s0x   vss  rppd w=1u l=12.6u
XCx0  s0x   vss   cap_cmim w=1.15u l=1.15u
XRx1  s1    s1x   vss  rppd w=1u l=12.6u
XCx1  s1x   vss   cap_cmim w=1.15u l=1.15u
XMy0n xb0   s0x   vss   vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMy0p xb0   s0x   vdd   vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMy1n xb1   s1x   vss   vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMy1p xb1   s1x   vdd   vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMx1  xo    s1x   xa    vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMx2  xa    s0x   vss   vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMx3  xo    xb1   xb    vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMx4  xb    xb0   vss   vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMx5  xc    s1x   vdd   vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMx6  xc    s0x   vdd   vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMx7  xo    xb1   xc    vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMx8  xo    xb0   xc    vdd sg13_lv_pmos w=2.4u l=0.13u ng=2

* A 20 ps skew between s1 and s0 makes a pulse at xo, which this RC keeps
* below threshold. The I sign reaches its switches about 700 ps after the
* pins, and the fixed unit waits for it. The xor, its pin filters, this RC
* and the buffers after it are sized against 11 to 34 fF of wiring on each
* of their nodes. Sized for the schematic alone they brought the I sign to
* its switches 2.4 ns after s0 at ss, after the hold of a boundary code.
XRx   xo    x     vss  rppd w=1.5u l=20u
XCx   x     vss   cap_cmim w=1.5u l=1.5u
XMxan xs1   x     vss   vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMxap xs1   x     vdd   vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMxbn xs2   xs1   vss   vss sg13_lv_nmos w=2.4u l=0.13u ng=4
XMxbp xs2   xs1   vdd   vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
XMxcn xi    xs2   vss   vss sg13_lv_nmos w=2.4u l=0.13u ng=4
XMxcp xi    xs2   vdd   vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
XMinn din   xi    vss   vss sg13_lv_nmos w=4.8u l=0.13u ng=16
XMinp din   xi    vdd   vdd sg13_lv_pmos w=9.6u l=0.13u ng=16
XRind din   gin   vss  rppd w=8u l=64.2u
XRinu gin   vdd   vss  rppd w=8u l=52.5u
XCin  gin   vss   cap_cmim w=2.5u l=2.5u
XMipn dip   xs2   vss   vss sg13_lv_nmos w=4.8u l=0.13u ng=16
XMipp dip   xs2   vdd   vdd sg13_lv_pmos w=9.6u l=0.13u ng=16
XRipd dip   gip   vss  rppd w=8u l=64.2u
XRipu gip   vdd   vss  rppd w=8u l=52.5u
XCip  gip   vss   cap_cmim w=2.5u l=2.5u

* Fixed unit
* The fixed unit follows s1 xor x, which equals s0 once settled. It then
* moves together with whichever sign changes at a boundary, and never sits
* on a bus while that bus turns over. Skew between s1 and s0 cannot reach it.
* The gate and the fixed unit's drivers are five to six times the smallest
* size, for the 29 fF of wiring on fs and 14 fF on dfi, so the fixed unit
* still crosses with the I sign.
XMz1  fs    s1f   za    vss sg13_lv_nmos w=3.6u l=0.13u ng=2
XMz2  za    x     vss   vss sg13_lv_nmos w=3.6u l=0.13u ng=2
XMz3  fs    bs1   zb    vss sg13_lv_nmos w=3.6u l=0.13u ng=2
XMz4  zb    xs1   vss   vss sg13_lv_nmos w=3.6u l=0.13u ng=2
XMz5  zc    s1f   vdd   vdd sg13_lv_pmos w=7.2u l=0.13u ng=4
XMz6  zc    x     vdd   vdd sg13_lv_pmos w=7.2u l=0.13u ng=4
XMz7  fs    bs1   zc    vdd sg13_lv_pmos w=7.2u l=0.13u ng=4
XMz8  fs    xs1   zc    vdd sg13_lv_pmos w=7.2u l=0.13u ng=4
XMbfn bf    fs    vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMbfp bf    fs    vdd   vdd sg13_lv_pmos w=2.25u l=0.13u ng=1
XMfqn dfq   bf    vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMfqp dfq   bf    vdd   vdd sg13_lv_pmos w=3u l=0.13u ng=2
XRfqd dfq   gfq   vss  rppd w=2.5u l=38.7u
XRfqu gfq   vdd   vss  rppd w=2.5u l=77.4u
XCfq  gfq   vss   cap_cmim w=1.15u l=1.15u
XMfin dfi   fs    vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMfip dfi   fs    vdd   vdd sg13_lv_pmos w=2.25u l=0.13u ng=1
XRfid dfi   gfi   vss  rppd w=2.5u l=38.7u
XRfiu gfi   vdd   vss  rppd w=2.5u l=77.4u
XCfi  gfi   vss   cap_cmim w=1.15u l=1.15u

* ----------------------------------------------------------------------------
* Restoring stages and output followers
* ----------------------------------------------------------------------------
* Two stages limit the filtered summing node fully at 105 C, so the output
* swing is a ratio of rppd values at every corner
XQa1  ln    sump  ta    vss npn13G2 Nx=1
XQa2  lp    sumn  ta    vss npn13G2 Nx=1
XRap  vcc   lp    vss  rppd w=1u l=1.65u        $ 500 ohm, 300 mV at 0.6 mA
XRan  vcc   ln    vss  rppd w=1u l=1.65u
XQta  ta    vcs   eta   vss npn13G2 Nx=1
XRta  eta   vss   vss  rppd w=1u l=3.9u         $ 1.08 k, 0.6 mA

XQr1  yn    lp    tr    vss npn13G2 Nx=2
XQr2  yp    ln    tr    vss npn13G2 Nx=2
XRyp  vcc   yp    vss  rppd w=4u l=2u           $ 147 ohm, 270 mV at 1.85 mA
XRyn  vcc   yn    vss  rppd w=4u l=2u
XQtr  tr    vcs   etr  vss npn13G2 Nx=4
XRtr  etr   vss   vss  rppd w=4u l=5u           $ 345 ohm, 1.85 mA

XQfp  vcc   yp    outp  vss npn13G2 Nx=2
XQfn  vcc   yn    outn  vss npn13G2 Nx=2
XQtp  outp  vcs   etp   vss npn13G2 Nx=2
XRtp  etp   vss   vss  rppd w=2u l=5.3u         $ 730 ohm, 0.9 mA a follower
XQtn  outn  vcs   etn   vss npn13G2 Nx=2
XRtn  etn   vss   vss  rppd w=2u l=5.3u

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMn   ibias ibias vss  vss sg13_lv_nmos w=2u l=1u ng=1    $ 50 uA reference for the units

* The cascodes and tails share one base line, an npn VBE above an nMOS diode,
* so their emitters sit near 0.65 V at every corner. The line is fed from a
* diode below VCC, which keeps it under the collectors while VCC ramps up.
XQd   vcc   vcc   vd    vss npn13G2 Nx=1
XRd   vd    vcs   vss  rppd w=1u l=4.5u         $ 1.25 k, 100 to 180 uA
XQc   vcs   vcs   vcd   vss npn13G2 Nx=1
XMc   vcd   vcd   vss   vss sg13_lv_nmos w=6u l=1u ng=3
XCc   vcs   vss   cap_cmim w=8u l=8u
XRl   vcs   vss   vss  rppd w=1u l=115u         $ 30 k drains the line when VCC falls

.ends pi
