# Acquisition at 200 ppm

## 1. Failure

The logic bench case tracking_200_ppm failed in the first logic bench run (`signoff sim signoff/fanburst.toml logic --corner tt`, 2026-12-20, synthetic long channel at CTLE code 5, RTL in Icarus against the link model, integral gain 4). The loop reported lock at 1344 UI, but the data phase reached +0.190 UI from eye centre within the first 256 bits after lock, against the 0.15 UI limit. Over the following 12,800 UI the phase came back inside the limit and the PRBS7 checker counted no errors.

## 2. Cause

Each binary-search step waits 7 word clocks for the votes of its new code (5 in the logic and 2 in the demultiplexer and deserialiser path), so the four steps take 32 words. At 200 ppm the phase drifts about 0.05 UI a step, and the shrinking steps cannot recover drift that builds up after the first one, so the search can end up to 0.19 UI off. With a decimation of 2 the proportional path slews 0.25 code a word against a drift of 0.2 code a word. The frequency term, at 4/1024 code a decision, took about 8,000 UI to learn the offset, and the lock flag comes after 4 decisions of tracking, inside the catch-up.

## 3. Fix

The reset value of integral_gain is now 12 (12/1024 code a decision). In the same bench case the worst phase after lock is -0.088 UI, and the case passes. The margin is still small right after lock. Twin runs on the same model over 24 start phases at 200 ppm give a worst phase of 0.167 UI within 1024 UI of lock and 0.088 UI after that, and over 48 starts at 100 ppm 0.131 UI (long channel, code 5) and 0.107 UI (short channel, code 1), with lock by 1600 UI. The table below gives the changes tried on the twin, each over 16 to 48 start phases. Only the first is adopted.

| Change | Lock, 100 ppm, worst | Phase after lock, 200 ppm, worst | Phase after lock, 0 ppm, worst |
|---|---|---|---|
| Integral gain 12, lock after 4 decisions (adopted) | 1600 UI | 0.167 UI | 0.092 UI |
| Lock also waits for a reversal of the decision | 2112 UI | 0.144 UI | 0.092 UI |
| One-code proportional step until lock, lock after 6 decisions | 1760 UI | 0.150 UI | 0.144 UI |
| Decimation 1, integral gain 4 | 1600 UI | 0.215 UI | not run |
