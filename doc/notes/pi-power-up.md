# PI: device limits at power-up and at ff

The stress bench reported three faults in the clock fixture at the typical
corner. A thin-oxide NAND in the code decode saw 1.42 V, because its stack
node was kicked to -0.24 V by a code pin edge. The npn that turned the bias
current into a pMOS mirror current saw 0.83 V of base-collector forward bias
while VCC ramped. The follower tail npns saw 1.51 V of VCE (1.62 V at ff),
since their emitters sat at 0.15 V under outputs near 1.65 V.

The decode is now built from inverters with no stacked nodes, and every code
pin reaches it through an RC of about 60 ps. The pMOS mirror is gone. The
unit sources mirror an nMOS diode on ibias, and the cascodes and tails share
one base line, an npn VBE above an nMOS diode, fed through 1.25 k from a diode
below VCC. The line can never rise above the collectors while VCC ramps, and
a 30 k bleed pulls it down when VCC falls. The tail emitters sit near 0.65 V,
which leaves about 1.1 V of VCE at ff.

The clock receiver's npn tail, biased from ibias, saturated by 0.63 V while
VCC ramped down. Its tail is now a resistor, and ibias is only terminated.
The input common mode comes from the bench phases, so the tail current
follows VCC.

The table below gives the clock fixture figures after the changes
(the stress bench's clock fixture run alone in a scratch folder with its own code, 2026-12-20). The full stress bench was not rerun.

| Corner | lv_max_v | vbc_max_v | vce_max_v |
|---|---|---|---|
| tt | 1.243 | 0.333 | 1.230 |
| ss | 1.189 | 0.335 | 1.166 |
| ff | 1.303 | 0.312 | 1.253 |
