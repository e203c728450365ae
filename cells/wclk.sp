* ============================================================================
* cells/wclk.sp : divide-by-four word clock
* ============================================================================
.subckt wclk ck wck vdd vss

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

* johnson counter, a then b
XMjaan   jaa     ckb     wckb    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum pass gates, small charge at turn-off
XMjaap   jaa     ckd     wckb    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMjabn   jab     jaa     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ weak, its output edge stays slow
XMjabp   jab     jaa     vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMjacn   jac     jab     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ heavy keeper slows the stage before it
XMjacp   jac     jab     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMjadn   jaa     ckd     jac     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMjadp   jaa     ckb     jac     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMjaen   jas     ckd     jab     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMjaep   jas     ckb     jab     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMjafn   qa      jas     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMjafp   qa      jas     vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMjagn   jau     qa      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMjagp   jau     qa      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMjahn   jas     ckb     jau     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMjahp   jas     ckd     jau     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMjban   jba     ckb     qa      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMjbap   jba     ckd     qa      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMjbbn   jbb     jba     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMjbbp   jbb     jba     vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMjbcn   jbc     jbb     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMjbcp   jbc     jbb     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMjbdn   jba     ckd     jbc     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMjbdp   jba     ckb     jbc     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMjben   jbs     ckd     jbb     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMjbep   jbs     ckb     jbb     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMjbfn   qb      jbs     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ drives o1, wider so wck reaches the deser wa flops early
XMjbfp   qb      jbs     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMjbgn   jbu     qb      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMjbgp   jbu     qb      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMjbhn   jbs     ckb     jbu     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMjbhp   jbs     ckd     jbu     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* output driver
XMo1n    wckb    qb      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ taper of three
XMo1p    wckb    qb      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMo2n    wck     wckb    vss     vss  sg13_lv_nmos w=3u    l=0.13u ng=1   $ about 70 fF of wck pins, wiring and logic
XMo2p    wck     wckb    vdd     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1

.ends
