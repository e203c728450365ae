* ============================================================================
* benches/behav/bias.sp : behavioural bias mirror and VCM buffer
* ============================================================================
.subckt bias iref vcm
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14
+ ib15 ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23 ib24 ib25 ib26 ib27 ib28 ib29
+ ib30 ib31 ib32 ib33 ib34 ib35 ib36 ib37 ib38 ib39 ib40 ib41 ib42 ib43 vcc vss
Rref  vcc   iref 5k
Vcm   vcmi  vss  1.75
Rcm   vcmi  vcm  1
I0   vcc ib0   50u
I1   vcc ib1   50u
I2   vcc ib2   50u
I3   vcc ib3   50u
I4   vcc ib4   50u
I5   vcc ib5   50u
I6   vcc ib6   50u
I7   vcc ib7   50u
I8   vcc ib8   50u
I9   vcc ib9   50u
I10  vcc ib10  50u
I11  vcc ib11  50u
I12  vcc ib12  50u
I13  vcc ib13  50u
I14  vcc ib14  50u
I15  vcc ib15  50u
I16  vcc ib16  50u
I17  vcc ib17  50u
I18  vcc ib18  50u
I19  vcc ib19  50u
I20  vcc ib20  50u
I21  vcc ib21  50u
I22  vcc ib22  50u
I23  vcc ib23  50u
I24  vcc ib24  50u
I25  vcc ib25  50u
I26  vcc ib26  50u
I27  vcc ib27  50u
I28  vcc ib28  50u
I29  vcc ib29  50u
I30  vcc ib30  50u
I31  vcc ib31  50u
I32  vcc ib32  50u
I33  vcc ib33  50u
I34  vcc ib34  50u
I35  vcc ib35  50u
I36  vcc ib36  50u
I37  vcc ib37  50u
I38  vcc ib38  50u
I39  vcc ib39  50u
I40  vcc ib40  50u
I41  vcc ib41  50u
I42  vcc ib42  50u
I43  vcc ib43  50u
Iq    vcc   vss  2m
.ends
