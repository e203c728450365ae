# PI: bench start with the real loads

With the real sampler and divider cells on its outputs, the interpolator bench
stopped before its first time point. The operating point failed through gmin
and source stepping, with NaN in the self-heating temperature of a clock
receiver input device.

The loads hold three latches, and their balanced solution is where Newton
lands at full supply. Ramping every supply from zero was tried as well, but
the interpolator's unit gate line then needs about 10 ns to charge from the
50 uA reference, which the sweep would have to wait out.

The bench now starts the interpolator and the clock receivers at full supply,
as the lane does, and ramps only the latch cells' supply and bias currents
over 1 ns. The bench phases are referenced to VCC, so their common mode holds
from the first time point.
