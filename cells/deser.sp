* ============================================================================
* cells/deser.sp : CMOS 1:4 deserialiser cell
* ============================================================================
.subckt deser d ck wck q0 q1 q2 q3 vdd vss

* local clock
XMck1n  ckb     ck      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1        $ ck pin near 3 fF, 2:1 for equal edges
XMck1p  ckb     ck      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMck2n  ckd     ckb     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMck2p  ckd     ckb     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XCckb   ckb     vss     cparasitic c=3f
XCckd   ckd     vss     cparasitic c=3f

* ----------------------------------------------------------------------------
* Shift register, rising ck
* ----------------------------------------------------------------------------

* stage 0
XMsh0an d       ckb     sh0m    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ minimum static TG flop
XMsh0ap d       ckd     sh0m    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0bn sh0mb   sh0m    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0bp sh0mb   sh0m    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0cn sh0mf   sh0mb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0cp sh0mf   sh0mb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0dn sh0mf   ckd     sh0m    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0dp sh0mf   ckb     sh0m    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0en sh0mb   ckd     sh0s    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0ep sh0mb   ckb     sh0s    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0fn s0      sh0s    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0fp s0      sh0s    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0gn sh0sf   s0      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0gp sh0sf   s0      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh0hn sh0sf   ckb     sh0s    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh0hp sh0sf   ckd     sh0s    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* stage 1
XMsh1an s0      ckb     sh1m    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1ap s0      ckd     sh1m    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1bn sh1mb   sh1m    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1bp sh1mb   sh1m    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1cn sh1mf   sh1mb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1cp sh1mf   sh1mb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1dn sh1mf   ckd     sh1m    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1dp sh1mf   ckb     sh1m    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1en sh1mb   ckd     sh1s    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1ep sh1mb   ckb     sh1s    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1fn s1      sh1s    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1fp s1      sh1s    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1gn sh1sf   s1      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1gp sh1sf   s1      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh1hn sh1sf   ckb     sh1s    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh1hp sh1sf   ckd     sh1s    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* stage 2
XMsh2an s1      ckb     sh2m    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2ap s1      ckd     sh2m    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2bn sh2mb   sh2m    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2bp sh2mb   sh2m    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2cn sh2mf   sh2mb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2cp sh2mf   sh2mb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2dn sh2mf   ckd     sh2m    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2dp sh2mf   ckb     sh2m    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2en sh2mb   ckd     sh2s    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2ep sh2mb   ckb     sh2s    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2fn s2      sh2s    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2fp s2      sh2s    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2gn sh2sf   s2      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2gp sh2sf   s2      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh2hn sh2sf   ckb     sh2s    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh2hp sh2sf   ckd     sh2s    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* stage 3
XMsh3an s2      ckb     sh3m    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3ap s2      ckd     sh3m    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3bn sh3mb   sh3m    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3bp sh3mb   sh3m    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3cn sh3mf   sh3mb   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3cp sh3mf   sh3mb   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3dn sh3mf   ckd     sh3m    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3dp sh3mf   ckb     sh3m    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3en sh3mb   ckd     sh3s    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3ep sh3mb   ckb     sh3s    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3fn s3      sh3s    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3fp s3      sh3s    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3gn sh3sf   s3      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3gp sh3sf   s3      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMsh3hn sh3sf   ckb     sh3s    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsh3hp sh3sf   ckd     sh3s    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Load clock, falling ck once a word
* ----------------------------------------------------------------------------

* word clock one bit later
XMwdan  wck     ckb     wdm     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwdap  wck     ckd     wdm     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwdbn  wdmb    wdm     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwdbp  wdmb    wdm     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwdcn  wdmf    wdmb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwdcp  wdmf    wdmb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwddn  wdmf    ckd     wdm     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwddp  wdmf    ckb     wdm     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwden  wdmb    ckd     wds     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwdep  wdmb    ckb     wds     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwdfn  wd      wds     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwdfp  wd      wds     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwdgn  wdsf    wd      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwdgp  wdsf    wd      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMwdhn  wdsf    ckb     wds     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMwdhp  wdsf    ckd     wds     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* gate
XMld1n  nen     wck     ldx     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ nen low while wck and wd
XMld2n  ldx     wd      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMld1p  nen     wck     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMld2p  nen     wd      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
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
