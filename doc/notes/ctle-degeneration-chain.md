# CTLE degeneration switching

## 1. Failure

The first cut of stage 1 placed two switched branches in parallel across the
emitters, a wide pMOS alone for c1 and a resistor with a smaller pMOS for c0.
Codes 0 and 1 gave the same boost (1.30 dB at the typical corner, scratch
AC runs of the CTLE driving the LA), and so did codes 4 and 5.

## 2. Cause

While the c1 switch is on it shorts the emitters, so the c0 branch beside it
has no effect. Parallel conductances only give binary steps when no branch
dominates, and the flat code needs one that does.

## 3. Fix

Stage 1 now uses a series chain, XRA and XRB, each bridged by its own 200 um
switch, so a high code bit inserts its resistor. The chain node n1 carries
the junction capacitance of two switches, and with both resistors inserted
that capacitance sits inside the chain, where it bypasses less of the
degeneration. Code 3 therefore steps less than code 1 (1.6 dB against
3.2 dB at the typical corner). The limits are met with this, so the chain
was left as it is.
