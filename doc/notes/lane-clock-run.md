# Interpolator code holds in the clock-path run

## 1. Failure

The clock-path run that times bench phase 0 to the data sampler's clock
pins held each code for two or three clock periods and read the last edge
of the hold. At the typical corner a step from code 92 to 100 left the
edge 24 ps short of its settled place, so the delay table fell back by a
code, and a step from 88 to 104 had still moved by 45 ps between the last
two edges of a hold.

## 2. Cause

A step across a quadrant boundary flips the sign of I or Q. The
interpolator's decode drives its large sign switches through weak
long-channel gates, and the new sign took about 1 ns to reach the output
edge. Steps within a quadrant settle within two periods.

## 3. Fix

Each code is held four periods, and a code entered across a quadrant
boundary six. The run refuses a hold whose last two edges differ by more
than 3 ps from one period, so a slower decode fails the bench instead of
moving the table.
