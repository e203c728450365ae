# Characterisation code pins after the last corner

## 1. Failure

The model bench at tt (2026-12-21) stopped in the clock delay run with "code 112 still moves by 3.4 ps a period". The codes held from 11.6 ns on gave delays far from those of the same codes in earlier runs (code 80 gave 256 ps where 359 ps was expected).

## 2. Cause

The code pins had just been moved from PWL sources to B sources with pwl() of time, which set no breakpoints. Past its last corner, ngspice's pwl() carries on with the slope of its last segment instead of holding the last level. A pin whose last change came before the end of the run therefore ramped on at 1.2 V per 20 ps, and a deck of the pin sources alone gave 25 times vdd on s1 by 9.7 ns.

The far-end driver of the lane deck is a B source with pwl() of time as well, and its last corner is the last bit change. It has the same hazard for the bits after that change.

## 3. Fix

Every pwl() of the characterisation ends with one more corner a second after the last, at the same level, so the last segment is flat. The unit test of the code pins evaluates pwl() with the end slopes carried on, as ngspice does, and fails without that corner. A deck of the sixteen code pin sources alone now gives exactly the code's levels at every hold, and 0 to vdd over the whole run.
