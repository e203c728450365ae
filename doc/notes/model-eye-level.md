# Eye slicing level on noise

## 1. Failure

The first eye measurement searched every level between the lowest and the
highest trace value. On a waveform of random noise it reported an eye 1 UI
wide at a level just under the highest peak, because only one trace crossed
that level and the widest gap between crossings was almost the whole UI.

## 2. Fix

A level counts only if at least a fifth of the traces lie on each side of it
at the centre of its opening. The noise waveform now gives a width below
0.05 UI, and the known trapezoid eyes of tests/test_eye.py are unchanged.
