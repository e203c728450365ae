* ============================================================================
* cells/deser.sp : CMOS 1:4 deserialiser cell
* ============================================================================
.subckt deser d ck wck q0 q1 q2 q3 vdd vss

* local clock
* ckd and ckb are matched within a few ps, because clock skew at the flop
* pass gates kicks the stored nodes past the rails.
XMck0n   ckn     ck      vss     vss  sg13_lv_nmos w=0.7u  l=0.13u ng=1   $ about 3 fF on the bit clock net
XMck0p   ckn     ck      vdd     vdd  sg13_lv_pmos w=1.4u  l=0.13u ng=1
XMck1n   ckx     ckn     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMck1p   ckx     ckn     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMck2n   cky     vdd     ckn     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ pass gate, matches the delay of ck1
XMck2p   cky     vss     ckn     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMck3n   ckb     ckx     vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1   $ drives the flop pass gates
XMck3p   ckb     ckx     vdd     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
XMck4n   ckd     cky     vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1
XMck4p   ckd     cky     vdd     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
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
* Word enable, rising ck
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
XMen1n   en      enb     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ drives the four load muxes
XMen1p   en      enb     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* ----------------------------------------------------------------------------
* Word register, rising ck, q0 the earliest bit
* ----------------------------------------------------------------------------

* The register loads on the rising edge that ends the en period, like every
* other flop here, so en has a whole ck period to settle. A load gated into
* the ck low phase left en half a period, which it missed at ss.

* q0
XMq0ln   q0x     en      s3      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ new bit while en is high
XMq0lp   q0x     enb     s3      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq0kn   q0x     enb     q0i     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ own output otherwise
XMq0kp   q0x     en      q0i     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq0fan  q0fa    ckb     q0x     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq0fap  q0fa    ckd     q0x     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq0fbn  q0fb    q0fa    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq0fbp  q0fb    q0fa    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMq0fcn  q0fc    q0fb    vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMq0fcp  q0fc    q0fb    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMq0fdn  q0fa    ckd     q0fc    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq0fdp  q0fa    ckb     q0fc    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq0fen  q0fs    ckd     q0fb    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq0fep  q0fs    ckb     q0fb    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq0ffn  q0i     q0fs    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq0ffp  q0i     q0fs    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMq0fgn  q0fu    q0i     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMq0fgp  q0fu    q0i     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMq0fhn  q0fs    ckb     q0fu    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq0fhp  q0fs    ckd     q0fu    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq0on   q0      q0fu    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ small, a 1/2 um driver overshot 5 fF at ff
XMq0op   q0      q0fu    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* q1
XMq1ln   q1x     en      s2      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq1lp   q1x     enb     s2      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq1kn   q1x     enb     q1i     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq1kp   q1x     en      q1i     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq1fan  q1fa    ckb     q1x     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq1fap  q1fa    ckd     q1x     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq1fbn  q1fb    q1fa    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq1fbp  q1fb    q1fa    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMq1fcn  q1fc    q1fb    vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMq1fcp  q1fc    q1fb    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMq1fdn  q1fa    ckd     q1fc    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq1fdp  q1fa    ckb     q1fc    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq1fen  q1fs    ckd     q1fb    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq1fep  q1fs    ckb     q1fb    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq1ffn  q1i     q1fs    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq1ffp  q1i     q1fs    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMq1fgn  q1fu    q1i     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMq1fgp  q1fu    q1i     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMq1fhn  q1fs    ckb     q1fu    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq1fhp  q1fs    ckd     q1fu    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq1on   q1      q1fu    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMq1op   q1      q1fu    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* q2
XMq2ln   q2x     en      s1      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq2lp   q2x     enb     s1      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq2kn   q2x     enb     q2i     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq2kp   q2x     en      q2i     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq2fan  q2fa    ckb     q2x     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq2fap  q2fa    ckd     q2x     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq2fbn  q2fb    q2fa    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq2fbp  q2fb    q2fa    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMq2fcn  q2fc    q2fb    vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMq2fcp  q2fc    q2fb    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMq2fdn  q2fa    ckd     q2fc    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq2fdp  q2fa    ckb     q2fc    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq2fen  q2fs    ckd     q2fb    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq2fep  q2fs    ckb     q2fb    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq2ffn  q2i     q2fs    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq2ffp  q2i     q2fs    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMq2fgn  q2fu    q2i     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMq2fgp  q2fu    q2i     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMq2fhn  q2fs    ckb     q2fu    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq2fhp  q2fs    ckd     q2fu    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq2on   q2      q2fu    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMq2op   q2      q2fu    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* q3
XMq3ln   q3x     en      s0      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq3lp   q3x     enb     s0      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq3kn   q3x     enb     q3i     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq3kp   q3x     en      q3i     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq3fan  q3fa    ckb     q3x     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq3fap  q3fa    ckd     q3x     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq3fbn  q3fb    q3fa    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq3fbp  q3fb    q3fa    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMq3fcn  q3fc    q3fb    vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMq3fcp  q3fc    q3fb    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMq3fdn  q3fa    ckd     q3fc    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq3fdp  q3fa    ckb     q3fc    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq3fen  q3fs    ckd     q3fb    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq3fep  q3fs    ckb     q3fb    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq3ffn  q3i     q3fs    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq3ffp  q3i     q3fs    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMq3fgn  q3fu    q3i     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMq3fgp  q3fu    q3i     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMq3fhn  q3fs    ckb     q3fu    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMq3fhp  q3fs    ckd     q3fu    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMq3on   q3      q3fu    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMq3op   q3      q3fu    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

.ends
