* ============================================================================
* cells/wclk.sp : divide-by-four word clock
* ============================================================================
.subckt wclk ck wck vdd vss

* local clock
XMck1n  ckb     ck      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1        $ ck pin near 3 fF, 2:1 for equal edges
XMck1p  ckb     ck      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMck2n  ckd     ckb     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMck2p  ckd     ckb     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XCckb   ckb     vss     cparasitic c=3f
XCckd   ckd     vss     cparasitic c=3f

* johnson counter, a then b
XMjaan  wckb    ckb     jam     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ minimum static TG flop
XMjaap  wckb    ckd     jam     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjabn  jamb    jam     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjabp  jamb    jam     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjacn  jamf    jamb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjacp  jamf    jamb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjadn  jamf    ckd     jam     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjadp  jamf    ckb     jam     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjaen  jamb    ckd     jas     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjaep  jamb    ckb     jas     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjafn  qa      jas     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjafp  qa      jas     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjagn  jasf    qa      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjagp  jasf    qa      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjahn  jasf    ckb     jas     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjahp  jasf    ckd     jas     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjban  qa      ckb     jbm     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbap  qa      ckd     jbm     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjbbn  jbmb    jbm     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbbp  jbmb    jbm     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjbcn  jbmf    jbmb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbcp  jbmf    jbmb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjbdn  jbmf    ckd     jbm     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbdp  jbmf    ckb     jbm     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjben  jbmb    ckd     jbs     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbep  jbmb    ckb     jbs     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjbfn  qb      jbs     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbfp  qb      jbs     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjbgn  jbsf    qb      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbgp  jbsf    qb      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjbhn  jbsf    ckb     jbs     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbhp  jbsf    ckd     jbs     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* output driver
XMo1n   wckb    qb      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1        $ taper of three
XMo1p   wckb    qb      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMo2n   wck     wckb    vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1        $ 16 deser wck pins and wiring, about 110 fF
XMo2p   wck     wckb    vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1

.ends
