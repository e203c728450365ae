# Lane run time

## 1. Failure

The lane bench took 723 CPU seconds at the typical corner in its first
complete run, against a plan of about 480. The transient of 260 bits
alone took 9.6 minutes at a 5 ps largest step.

## 2. Cause

The lane holds about 1,200 devices. The four interpolators contribute 484
sg13_lv MOS devices, most of them in the code decode, which stays static in
the lane but is still evaluated at every time point, and deser and wclk
another 234. The PSP and rppd models run through OSDI and cost most of the
time. A largest step of 2 ps cost about 35 s a nanosecond, 5 ps about 22 s.

## 3. Fix

The lane transient runs with gear integration and a 10 ps largest step.
The trapezoidal rule at 10 ps lost its step in the CTLE's input pair when
the data arrived. The characterisation uses bench references for the tail
currents where no VCM is needed, and the pin-load run starts its ramps as
soon as the latches' rails are up. The bench still runs over its plan. The
decode of the interpolator is the largest remaining share.
