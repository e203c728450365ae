* ============================================================================
* cells/deser.sp : CMOS 1:4 deserialiser cell
* ============================================================================
.subckt deser d ck wck q0 q1 q2 q3 vdd vss

* local clock
XMck1n  ckx     ck      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1        $ ck pin near 3 fF
XMck1p  ckx     ck      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMck2n  ckd     ckx     vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1        $ sharp edges into 24 clock gates
XMck2p  ckd     ckx     vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1
XMck3n  ckb     ckd     vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMck3p  ckb     ckd     vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1
XCckb   ckb     vss     cparasitic c=3f
XCckd   ckd     vss     cparasitic c=3f

* ----------------------------------------------------------------------------
* Shift register, rising ck
* ----------------------------------------------------------------------------

* stage 0
XMsh0an sh0ay   d       vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ minimum C2MOS flop, race-free on clock overlap
XMsh0am sh0mb   ckb     sh0ay   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0ap sh0ax   d       vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0aq sh0mb   ckd     sh0ax   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0bn sh0mk   sh0mb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0bp sh0mk   sh0mb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0cn sh0cy   sh0mk   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0cm sh0mb   ckd     sh0cy   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0cp sh0cx   sh0mk   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0cq sh0mb   ckb     sh0cx   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0dn sh0dy   sh0mb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0dm sh0s    ckd     sh0dy   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0dp sh0dx   sh0mb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0dq sh0s    ckb     sh0dx   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0en sh0sb   sh0s    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0ep sh0sb   sh0s    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0fn sh0fy   sh0sb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0fm sh0s    ckb     sh0fy   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0fp sh0fx   sh0sb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0fq sh0s    ckd     sh0fx   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0gn s0      sh0sb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0gp s0      sh0sb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* stage 1
XMsh1an sh1ay   s0      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1am sh1mb   ckb     sh1ay   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1ap sh1ax   s0      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1aq sh1mb   ckd     sh1ax   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1bn sh1mk   sh1mb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1bp sh1mk   sh1mb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1cn sh1cy   sh1mk   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1cm sh1mb   ckd     sh1cy   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1cp sh1cx   sh1mk   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1cq sh1mb   ckb     sh1cx   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1dn sh1dy   sh1mb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1dm sh1s    ckd     sh1dy   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1dp sh1dx   sh1mb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1dq sh1s    ckb     sh1dx   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1en sh1sb   sh1s    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1ep sh1sb   sh1s    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1fn sh1fy   sh1sb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1fm sh1s    ckb     sh1fy   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1fp sh1fx   sh1sb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1fq sh1s    ckd     sh1fx   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1gn s1      sh1sb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1gp s1      sh1sb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* stage 2
XMsh2an sh2ay   s1      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2am sh2mb   ckb     sh2ay   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2ap sh2ax   s1      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2aq sh2mb   ckd     sh2ax   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2bn sh2mk   sh2mb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2bp sh2mk   sh2mb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2cn sh2cy   sh2mk   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2cm sh2mb   ckd     sh2cy   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2cp sh2cx   sh2mk   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2cq sh2mb   ckb     sh2cx   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2dn sh2dy   sh2mb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2dm sh2s    ckd     sh2dy   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2dp sh2dx   sh2mb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2dq sh2s    ckb     sh2dx   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2en sh2sb   sh2s    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2ep sh2sb   sh2s    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2fn sh2fy   sh2sb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2fm sh2s    ckb     sh2fy   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2fp sh2fx   sh2sb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2fq sh2s    ckd     sh2fx   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2gn s2      sh2sb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2gp s2      sh2sb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* stage 3
XMsh3an sh3ay   s2      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3am sh3mb   ckb     sh3ay   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3ap sh3ax   s2      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3aq sh3mb   ckd     sh3ax   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3bn sh3mk   sh3mb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3bp sh3mk   sh3mb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3cn sh3cy   sh3mk   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3cm sh3mb   ckd     sh3cy   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3cp sh3cx   sh3mk   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3cq sh3mb   ckb     sh3cx   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3dn sh3dy   sh3mb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3dm sh3s    ckd     sh3dy   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3dp sh3dx   sh3mb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3dq sh3s    ckb     sh3dx   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3en sh3sb   sh3s    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3ep sh3sb   sh3s    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3fn sh3fy   sh3sb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3fm sh3s    ckb     sh3fy   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3fp sh3fx   sh3sb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3fq sh3s    ckd     sh3fx   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3gn s3      sh3sb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3gp s3      sh3sb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Load clock, falling ck once a word
* ----------------------------------------------------------------------------

* word clock, two bits retimed
XMwaan  waay    wck     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwaam  wamb    ckb     waay    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwaap  waax    wck     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwaaq  wamb    ckd     waax    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwabn  wamk    wamb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwabp  wamk    wamb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwacn  wacy    wamk    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwacm  wamb    ckd     wacy    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwacp  wacx    wamk    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwacq  wamb    ckb     wacx    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwadn  wady    wamb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwadm  was     ckd     wady    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwadp  wadx    wamb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwadq  was     ckb     wadx    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwaen  wasb    was     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwaep  wasb    was     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwafn  wafy    wasb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwafm  was     ckb     wafy    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwafp  wafx    wasb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwafq  was     ckd     wafx    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwagn  wa      wasb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwagp  wa      wasb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwban  wbay    wa      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwbam  wbmb    ckb     wbay    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwbap  wbax    wa      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwbaq  wbmb    ckd     wbax    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwbbn  wbmk    wbmb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwbbp  wbmk    wbmb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwbcn  wbcy    wbmk    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwbcm  wbmb    ckd     wbcy    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwbcp  wbcx    wbmk    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwbcq  wbmb    ckb     wbcx    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwbdn  wbdy    wbmb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwbdm  wbs     ckd     wbdy    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwbdp  wbdx    wbmb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwbdq  wbs     ckb     wbdx    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwben  wbsb    wbs     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwbep  wbsb    wbs     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwbfn  wbfy    wbsb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwbfm  wbs     ckb     wbfy    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwbfp  wbfx    wbsb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwbfq  wbs     ckd     wbfx    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwbgn  wb      wbsb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwbgp  wb      wbsb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* gate, wbsb is the inverse of wb
XMld1n  nen     wa      ldx     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ nen low while wa and not wb
XMld2n  ldx     wbsb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMld1p  nen     wa      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMld2p  nen     wbsb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMld3n  lck     ckd     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ lck = ck low and nen low
XMld4n  lck     nen     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMld3p  ldy     ckd     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1        $ series pair, doubled width
XMld4p  lck     nen     ldy     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMld5n  lckb    lck     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMld5p  lckb    lck     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XClck   lck     vss     cparasitic c=2f
XClckb  lckb    vss     cparasitic c=2f

* ----------------------------------------------------------------------------
* Word latches, q0 the earliest bit
* ----------------------------------------------------------------------------

* q0
XMq0an  s3      lck     q0x     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ transparent while lck is high
XMq0ap  s3      lckb    q0x     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMq0bn  q0xb    q0x     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMq0bp  q0xb    q0x     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMq0cn  q0      q0xb    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1        $ drives the logic pin
XMq0cp  q0      q0xb    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMq0dn  q0      lckb    q0x     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMq0dp  q0      lck     q0x     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* q1
XMq1an  s2      lck     q1x     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMq1ap  s2      lckb    q1x     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMq1bn  q1xb    q1x     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMq1bp  q1xb    q1x     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMq1cn  q1      q1xb    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1        $ drives the logic pin
XMq1cp  q1      q1xb    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMq1dn  q1      lckb    q1x     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMq1dp  q1      lck     q1x     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* q2
XMq2an  s1      lck     q2x     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMq2ap  s1      lckb    q2x     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMq2bn  q2xb    q2x     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMq2bp  q2xb    q2x     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMq2cn  q2      q2xb    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1        $ drives the logic pin
XMq2cp  q2      q2xb    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMq2dn  q2      lckb    q2x     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMq2dp  q2      lck     q2x     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* q3
XMq3an  s0      lck     q3x     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMq3ap  s0      lckb    q3x     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMq3bn  q3xb    q3x     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMq3bp  q3xb    q3x     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMq3cn  q3      q3xb    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1        $ drives the logic pin
XMq3cp  q3      q3xb    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMq3dn  q3      lckb    q3x     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMq3dp  q3      lck     q3x     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

.ends
