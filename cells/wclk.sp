* ============================================================================
* cells/wclk.sp : divide-by-four word clock
* ============================================================================
.subckt wclk ck wck vdd vss

* local clock
XMck1n  ckx     ck      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1        $ ck pin near 3 fF
XMck1p  ckx     ck      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMck2n  ckd     ckx     vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1        $ sharp edges into 24 clock gates
XMck2p  ckd     ckx     vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1
XMck3n  ckb     ckd     vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMck3p  ckb     ckd     vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1
XCckb   ckb     vss     cparasitic c=3f
XCckd   ckd     vss     cparasitic c=3f

* johnson counter, a then b
XMjaan  jaay    wckb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ minimum C2MOS flop, race-free on clock overlap
XMjaam  jamb    ckb     jaay    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjaap  jaax    wckb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjaaq  jamb    ckd     jaax    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjabn  jamk    jamb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjabp  jamk    jamb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjacn  jacy    jamk    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjacm  jamb    ckd     jacy    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjacp  jacx    jamk    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjacq  jamb    ckb     jacx    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjadn  jady    jamb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjadm  jas     ckd     jady    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjadp  jadx    jamb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjadq  jas     ckb     jadx    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjaen  jasb    jas     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjaep  jasb    jas     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjafn  jafy    jasb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjafm  jas     ckb     jafy    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjafp  jafx    jasb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjafq  jas     ckd     jafx    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjagn  qa      jasb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjagp  qa      jasb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjban  jbay    qa      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbam  jbmb    ckb     jbay    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbap  jbax    qa      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjbaq  jbmb    ckd     jbax    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjbbn  jbmk    jbmb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbbp  jbmk    jbmb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjbcn  jbcy    jbmk    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbcm  jbmb    ckd     jbcy    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbcp  jbcx    jbmk    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjbcq  jbmb    ckb     jbcx    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjbdn  jbdy    jbmb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbdm  jbs     ckd     jbdy    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbdp  jbdx    jbmb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjbdq  jbs     ckb     jbdx    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjben  jbsb    jbs     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbep  jbsb    jbs     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjbfn  jbfy    jbsb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbfm  jbs     ckb     jbfy    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbfp  jbfx    jbsb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjbfq  jbs     ckd     jbfx    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMjbgn  qb      jbsb    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMjbgp  qb      jbsb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* output driver
XMo1n   wckb    qb      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1        $ taper of three
XMo1p   wckb    qb      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMo2n   wck     wckb    vss     vss  sg13_lv_nmos w=3u    l=0.13u ng=1        $ about 70 fF of wck pins, wiring and logic
XMo2p   wck     wckb    vdd     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1

.ends
