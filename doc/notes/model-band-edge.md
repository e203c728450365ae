# Model ringing at the driver's ramp corners

## 1. Observation

With a front end of pure delays, the model's CTLE output differed from the
delayed driver waveform by up to 19 mV on 200 mV at the corners of the 25 ps
ramps, while bit centres and zero crossings agreed to better than 1 mV and
0.2 ps.

## 2. Cause

The responses are known only up to the end of the AC sweep, and the model
tapers them to zero over the sweep's last tenth. A linear ramp's corners hold
energy above 36 GHz, so a flat response cut there rings. A real channel and
front end have no gain left at 40 GHz, so this is only seen with ideal
responses.

## 3. Fix

Sweeps must reach at least 25 GHz, and 40 GHz is used by the lane's
characterisation. The unit test compares bit centres and crossings, which are
what the eye and phase figures use.
