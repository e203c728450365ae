* ============================================================================
* cells/bias.sp : reference mirror, 44 tail currents and VCM
* ============================================================================
.subckt bias iref vcm
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15
+ ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23 ib24 ib25 ib26 ib27 ib28 ib29 ib30 ib31
+ ib32 ib33 ib34 ib35 ib36 ib37 ib38 ib39 ib40 ib41 ib42 ib43
+ vcc vss

* ----------------------------------------------------------------------------
* Reference and outputs
* ----------------------------------------------------------------------------
* The bench sinks 100 uA out of iref, so iref is the pMOS mirror gate line.
* Long hv devices keep every output within 1% from 0.5 V to vcc - 0.6 V.
XMR    iref iref vcc vcc sg13_hv_pmos w=80u l=2u ng=8     $ two 50 uA units
XCR    iref vcc cap_cmim w=28u l=28u                      $ gate line filter
Xwref  iref vss cparasitic c=80f                          $ gate line to 44 outputs

XMO0   ib0    iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO1   ib1    iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO2   ib2    iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO3   ib3    iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO4   ib4    iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO5   ib5    iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO6   ib6    iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO7   ib7    iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO8   ib8    iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO9   ib9    iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO10  ib10   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO11  ib11   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO12  ib12   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO13  ib13   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO14  ib14   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO15  ib15   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO16  ib16   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO17  ib17   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO18  ib18   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO19  ib19   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO20  ib20   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO21  ib21   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO22  ib22   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO23  ib23   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO24  ib24   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO25  ib25   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO26  ib26   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO27  ib27   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO28  ib28   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO29  ib29   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO30  ib30   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO31  ib31   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO32  ib32   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO33  ib33   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO34  ib34   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO35  ib35   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO36  ib36   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO37  ib37   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO38  ib38   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO39  ib39   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO40  ib40   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO41  ib41   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO42  ib42   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XMO43  ib43   iref vcc vcc sg13_hv_pmos w=40u l=2u ng=4

Xwo0   ib0    vss cparasitic c=20f
Xwo1   ib1    vss cparasitic c=20f
Xwo2   ib2    vss cparasitic c=20f
Xwo3   ib3    vss cparasitic c=20f
Xwo4   ib4    vss cparasitic c=20f
Xwo5   ib5    vss cparasitic c=20f
Xwo6   ib6    vss cparasitic c=20f
Xwo7   ib7    vss cparasitic c=20f
Xwo8   ib8    vss cparasitic c=20f
Xwo9   ib9    vss cparasitic c=20f
Xwo10  ib10   vss cparasitic c=20f
Xwo11  ib11   vss cparasitic c=20f
Xwo12  ib12   vss cparasitic c=20f
Xwo13  ib13   vss cparasitic c=20f
Xwo14  ib14   vss cparasitic c=20f
Xwo15  ib15   vss cparasitic c=20f
Xwo16  ib16   vss cparasitic c=20f
Xwo17  ib17   vss cparasitic c=20f
Xwo18  ib18   vss cparasitic c=20f
Xwo19  ib19   vss cparasitic c=20f
Xwo20  ib20   vss cparasitic c=20f
Xwo21  ib21   vss cparasitic c=20f
Xwo22  ib22   vss cparasitic c=20f
Xwo23  ib23   vss cparasitic c=20f
Xwo24  ib24   vss cparasitic c=20f
Xwo25  ib25   vss cparasitic c=20f
Xwo26  ib26   vss cparasitic c=20f
Xwo27  ib27   vss cparasitic c=20f
Xwo28  ib28   vss cparasitic c=20f
Xwo29  ib29   vss cparasitic c=20f
Xwo30  ib30   vss cparasitic c=20f
Xwo31  ib31   vss cparasitic c=20f
Xwo32  ib32   vss cparasitic c=20f
Xwo33  ib33   vss cparasitic c=20f
Xwo34  ib34   vss cparasitic c=20f
Xwo35  ib35   vss cparasitic c=20f
Xwo36  ib36   vss cparasitic c=20f
Xwo37  ib37   vss cparasitic c=20f
Xwo38  ib38   vss cparasitic c=20f
Xwo39  ib39   vss cparasitic c=20f
Xwo40  ib40   vss cparasitic c=20f
Xwo41  ib41   vss cparasitic c=20f
Xwo42  ib42   vss cparasitic c=20f
Xwo43  ib43   vss cparasitic c=20f

* ----------------------------------------------------------------------------
* VCM shunt regulator
* ----------------------------------------------------------------------------
* QS holds vcm one VBE above tap (0.9 V). Tap takes 0.6 V from a vcc divider
* and 0.3 V from the sense current in the divider's 600 ohm, so neither the
* vcc nor the rppd spread moves it by more than 2%.
XMS    sense iref vcc vcc sg13_hv_pmos w=400u l=2u ng=40  $ 500 uA, density of the tracked VBE
XMU    vcm   iref vcc vcc sg13_hv_pmos w=240u l=2u ng=24  $ 300 uA standing sink current

XQS    sense vcm   tap   vss npn13G2 Nx=1
XR1    vcc   tap   vss rppd w=2u l=19u                    $ 2.5 kohm
XR2    tap   vss   vss rppd w=2u l=5.85u                  $ 0.8 kohm

* The follower's collector sits on vcm to keep its Vce near 1 V, and RS
* centres sense on vcm so that neither QS nor QL saturates over the load.
* RG rather than a mirror pulls the sink gate down, so the sink is on
* before the reference has headroom while vcc ramps.
XQL    vcm   sense shift vss npn13G2 Nx=1
XRS    shift gate  vss rppd w=1u l=8u                     $ 2.2 kohm
XRG    gate  vss   vss rppd w=1u l=30u                    $ 8 kohm, 70 to 110 uA
XMK    vss   gate  vcm vcc sg13_hv_pmos w=1600u l=0.5u ng=160  $ sink, 0.3 to 2.9 mA, wide for a small Vsg span

* Compensation
* The dominant-pole capacitor returns to vcc, so sense rises with vcc during
* power-up instead of holding QS in saturation.
XCX    sense zero  cap_cmim w=70u l=70u                   $ 7.4 pF dominant pole
XRZ    zero  vcc   vss rppd w=2u l=6u                     $ zero near the vcm pole
XCV    vcm   vss   cap_cmim w=50u l=50u                   $ 3.8 pF local decoupling
Xwvcm  vcm   vss   cparasitic c=40f
.ends bias
