# Eye slicing level on an under-equalised eye

## 1. Failure

The lane at ss (`signoff sim signoff/fanburst.toml lane --corner ss`, 2026-12-21, on the cells after the CTLE's emitter capacitors were enlarged) missed lane_phase_gap with 0.123 UI. The model had chosen CTLE code 3, where every earlier run had chosen code 4. The transistor eye centre at the sampler inputs lay 12.4 ps before the model's, and the CTLE output eye was reported at a slicing level of +240 mV.

## 2. Cause

The model picks the CTLE code with the widest eye at the CTLE output, and the eye is taken at the slicing level that gives the widest opening. A level counted when a fifth of the traces lay on each side of it at the centre. At code 3 the long channel is under-equalised, so the second and later ones of a run rise about 200 mV above a single one and form a band of their own, holding about a quarter of the traces. The opening between that band and the single ones was 0.915 UI wide at +220 mV in the model, wider than the data eye of any code, so code 3 won. The lane then ran on a code with too little boost, and the LA's large-signal delay on that eye moved the transistor centre away from the model's.

## 3. Fix

A level now counts only where two fifths of the traces lie on each side of it, which a PRBS7 data eye meets near its middle and a band of runs does not. The model then chooses code 4 at ss (width 0.899 UI at -2 mV) and keeps codes 4 and 5 at tt and ff, whose lane figures are unchanged when measured again. A unit test slices a waveform with such a band and requires a level near zero.
