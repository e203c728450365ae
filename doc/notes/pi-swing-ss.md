# PI: output swing at the slow corner

The output swing was 262 mV single-ended at the typical corner but 183 mV at
the slow corner (2.375 V, 105 C), below the 250 mV of the CML clock level. Two
things caused it. The npn mirrors ran their diode at 50 uA and their tails at
450 uA an emitter, so the VBE difference grew with temperature and the tails
lost about 20% at ss. The single restoring stage also no longer limited the
filtered summing node fully at 105 C.

The tails now take their base from a line that holds their emitters near
0.65 V at every corner, so each tail current is a fixed voltage over rppd and
the swing is a ratio of rppd values. A second limiting stage (0.6 mA into
500 ohm) sits between the summing node and the restoring stage. The unit
sources mirror the ibias nMOS diode directly, so the summing node current no
longer depends on npn ratios either.

The pi bench now reports 261, 259 and 277 mV at tt, ss and ff
(signoff sim signoff/fanburst.toml pi, 2026-12-20).
