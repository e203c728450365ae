* ============================================================================
* cells/deser.sp : CMOS 1:4 deserialiser cell
* ============================================================================
.subckt deser d ck wck q0 q1 q2 q3 vdd vss

* local clock
* The pin is filtered and ckd and ckb are matched within a few ps, because
* clock skew at the flop pass gates kicks the stored nodes past the rails.
XRck     ck      cki     vss     rppd w=0.5u l=12u                     $ 6 k, slows a sharp pin edge
XMck1n   ckx     cki     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ light ckx, p wide for equal rise and fall
XMck1p   ckx     cki     vdd     vdd  sg13_lv_pmos w=0.7u  l=0.13u ng=1
XMck2n   cky     vdd     cki     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ pass gate, matches the delay of ck1
XMck2p   cky     vss     cki     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMck3n   ckd     ckx     vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1   $ drives the flop pass gates
XMck3p   ckd     ckx     vdd     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
XMck4n   ckb     cky     vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1
XMck4p   ckb     cky     vdd     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
XMck5n   ckb     ckd     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ weak cross-coupled pair aligns ckd and ckb
XMck5p   ckb     ckd     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMck6n   ckd     ckb     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMck6p   ckd     ckb     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XCckd    ckd     vss     cparasitic c=3f
XCckb    ckb     vss     cparasitic c=3f

* ----------------------------------------------------------------------------
* Shift register, rising ck
* ----------------------------------------------------------------------------

* Master-slave pass-gate flops with static keepers. Every stage is a weak
* driver into a heavy keeper gate to keep internal edges slow at ff.

* stage 0
XMsh0an  sh0a    ckb     d       vss  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum pass gates, small charge at turn-off
XMsh0ap  sh0a    ckd     d       vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMsh0bn  sh0b    sh0a    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ weak, its output edge stays slow
XMsh0bp  sh0b    sh0a    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMsh0cn  sh0c    sh0b    vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ heavy keeper slows the stage before it
XMsh0cp  sh0c    sh0b    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMsh0dn  sh0a    ckd     sh0c    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh0dp  sh0a    ckb     sh0c    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMsh0en  sh0s    ckd     sh0b    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh0ep  sh0s    ckb     sh0b    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMsh0fn  s0      sh0s    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh0fp  s0      sh0s    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMsh0gn  sh0u    s0      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMsh0gp  sh0u    s0      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMsh0hn  sh0s    ckb     sh0u    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh0hp  sh0s    ckd     sh0u    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* stage 1
XMsh1an  sh1a    ckb     s0      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh1ap  sh1a    ckd     s0      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMsh1bn  sh1b    sh1a    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh1bp  sh1b    sh1a    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMsh1cn  sh1c    sh1b    vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMsh1cp  sh1c    sh1b    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMsh1dn  sh1a    ckd     sh1c    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh1dp  sh1a    ckb     sh1c    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMsh1en  sh1s    ckd     sh1b    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh1ep  sh1s    ckb     sh1b    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMsh1fn  s1      sh1s    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh1fp  s1      sh1s    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMsh1gn  sh1u    s1      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMsh1gp  sh1u    s1      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMsh1hn  sh1s    ckb     sh1u    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh1hp  sh1s    ckd     sh1u    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* stage 2
XMsh2an  sh2a    ckb     s1      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh2ap  sh2a    ckd     s1      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMsh2bn  sh2b    sh2a    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh2bp  sh2b    sh2a    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMsh2cn  sh2c    sh2b    vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMsh2cp  sh2c    sh2b    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMsh2dn  sh2a    ckd     sh2c    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh2dp  sh2a    ckb     sh2c    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMsh2en  sh2s    ckd     sh2b    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh2ep  sh2s    ckb     sh2b    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMsh2fn  s2      sh2s    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh2fp  s2      sh2s    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMsh2gn  sh2u    s2      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMsh2gp  sh2u    s2      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMsh2hn  sh2s    ckb     sh2u    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh2hp  sh2s    ckd     sh2u    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* stage 3
XMsh3an  sh3a    ckb     s2      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh3ap  sh3a    ckd     s2      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMsh3bn  sh3b    sh3a    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh3bp  sh3b    sh3a    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMsh3cn  sh3c    sh3b    vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMsh3cp  sh3c    sh3b    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMsh3dn  sh3a    ckd     sh3c    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh3dp  sh3a    ckb     sh3c    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMsh3en  sh3s    ckd     sh3b    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh3ep  sh3s    ckb     sh3b    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMsh3fn  s3      sh3s    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh3fp  s3      sh3s    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMsh3gn  sh3u    s3      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMsh3gp  sh3u    s3      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMsh3hn  sh3s    ckb     sh3u    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh3hp  sh3s    ckd     sh3u    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Load clock, falling ck once a word
* ----------------------------------------------------------------------------

* word clock, two bits retimed
XMwaan   waa     ckb     wck     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMwaap   waa     ckd     wck     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMwabn   wab     waa     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMwabp   wab     waa     vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMwacn   wac     wab     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMwacp   wac     wab     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMwadn   waa     ckd     wac     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMwadp   waa     ckb     wac     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMwaen   was     ckd     wab     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMwaep   was     ckb     wab     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMwafn   wa      was     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMwafp   wa      was     vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMwagn   wau     wa      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMwagp   wau     wa      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMwahn   was     ckb     wau     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMwahp   was     ckd     wau     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMwban   wba     ckb     wa      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMwbap   wba     ckd     wa      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMwbbn   wbb     wba     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMwbbp   wbb     wba     vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMwbcn   wbc     wbb     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMwbcp   wbc     wbb     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMwbdn   wba     ckd     wbc     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMwbdp   wba     ckb     wbc     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMwben   wbs     ckd     wbb     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMwbep   wbs     ckb     wbb     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMwbfn   wb      wbs     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMwbfp   wb      wbs     vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMwbgn   wbsb    wb      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMwbgp   wbsb    wb      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMwbhn   wbs     ckb     wbsb    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMwbhp   wbs     ckd     wbsb    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* enable, wa and not wb
XMenn    enr     wa      wbsb    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ selected by wa, so enr never floats high
XMenp    enr     wau     wbsb    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMen0n   enr     wau     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMenbn   enb     enr     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMenbp   enb     enr     vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMen1n   en      enb     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ drives the four mux gates
XMen1p   en      enb     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* lck follows ckb and lckb follows ckd while en is high
* The hold devices are minimum width, so the gate edge of en couples little
* charge into lck and lckb as the muxes switch over.
XMlk1n   lck     en      ckb     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ same path for both phases
XMlk1p   lck     enb     ckb     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMlk0n   lck     enb     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMlb1n   lckb    en      ckd     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMlb1p   lckb    enb     ckd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMlb0p   lckb    en      vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XClck    lck     vss     cparasitic c=2f
XClckb   lckb    vss     cparasitic c=2f

* ----------------------------------------------------------------------------
* Word latches, q0 the earliest bit
* ----------------------------------------------------------------------------

* q0
XMq0an   q0x     lck     s3      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ transparent while lck is high
XMq0ap   q0x     lckb    s3      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq0bn   q0xb    q0x     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq0bp   q0xb    q0x     vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMq0cn   q0      q0xb    vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ drives the logic pin
XMq0cp   q0      q0xb    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMq0dn   q0x     lckb    q0      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq0dp   q0x     lck     q0      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* q1
XMq1an   q1x     lck     s2      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq1ap   q1x     lckb    s2      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq1bn   q1xb    q1x     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq1bp   q1xb    q1x     vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMq1cn   q1      q1xb    vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMq1cp   q1      q1xb    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMq1dn   q1x     lckb    q1      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq1dp   q1x     lck     q1      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* q2
XMq2an   q2x     lck     s1      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq2ap   q2x     lckb    s1      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq2bn   q2xb    q2x     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq2bp   q2xb    q2x     vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMq2cn   q2      q2xb    vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMq2cp   q2      q2xb    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMq2dn   q2x     lckb    q2      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq2dp   q2x     lck     q2      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* q3
XMq3an   q3x     lck     s0      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq3ap   q3x     lckb    s0      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq3bn   q3xb    q3x     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq3bp   q3xb    q3x     vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMq3cn   q3      q3xb    vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMq3cp   q3      q3xb    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMq3dn   q3x     lckb    q3      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq3dp   q3x     lck     q3      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

.ends
