# Stress at slow_cold: power-up stops

## 1. Failure

Test case for the table generator. The stress bench stops in its power-up run.

## 2. Cause

Not a design finding.

## 3. Fix

None.
