# Lane phase gap per data sampler

## 1. Failure

The lane took its phase gap as the mean decision error of the four data samplers on transistors against the model's error for D0 alone. One sampler 0.4 UI from its designed instant with the other three exact then read 0.1 UI, within the specification's limit of 0.1 UI, and the lane's noiseless eye of about 0.9 UI gave that sampler no bit errors either. The case was found on reading the measurement, before any run showed it.

## 2. Cause

A mean over samplers hides a sampler that is off on its own. The model was asked only for D0's instant, so an interpolator code or output that the model places wrongly for D1, D2 or D3 went unseen.

## 3. Fix

The gap is now taken for each data sampler against the model's prediction for that sampler's own interpolator code and output, and the lane prints the worst of the four as phase_gap_ui. The model places a sampler at bench phase 0 plus the characterised clock path delay at its interpolator's code, plus the sampler's offset. The clock path is characterised on the plus output only, so a sampler on the minus output (D2 and D3) is placed half a sampler period later, and the interpolator's duty error shows up in that sampler's gap. Both errors are taken against the eye centre of the sampler's own designed bit (4n + s, with the lane's latency taken once from D0), so a sampler that takes its neighbour's bit reads a whole UI.

The table below lists the printed figures.

| Figure | Meaning |
|---|---|
| phase_transistor_dS_ui | decision instant less the eye centre of the designed bit on transistors, mean over the counted bits |
| phase_model_dS_ui | the same in the model, for DS's own code and output |
| phase_gap_dS_ui | the distance between the two |
| phase_gap_ui | the worst of the four gaps, the figure of the specification's row |

The unit tests move each data sampler in turn by 0.4 UI with the other three exact, which must read 0.4 UI, where the mean of the four reads 0.1 UI. A slip of one UI on D3 alone reads 0.98 UI.

## 4. Runs

In the tt lane run of 2026-12-21 on commit eeb3e93 (`signoff sim signoff/fanburst.toml lane --corner tt`, without self-heating after the attempt with it lost the step) the figures were as below, on interpolator codes 67 (pi_d0) and 99 (pi_d1).

| Sampler | Transistors | Model | Gap |
|---|---|---|---|
| D0 | 0.045 UI | -0.022 UI | 0.068 UI |
| D1 | 0.058 UI | -0.012 UI | 0.070 UI |
| D2 | 0.048 UI | -0.022 UI | 0.070 UI |
| D3 | 0.036 UI | -0.012 UI | 0.048 UI |

The worst gap, 0.0704 UI on D2, meets the specification's 0.1 UI. The four samplers agree within 0.022 UI on transistors, so the mean that the lane used to print (0.069 UI at tt in the CI run of commit b87c046) hid no sampler in this run.
