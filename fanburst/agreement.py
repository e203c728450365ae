# ============================================================================
# fanburst/agreement.py : model against transistors, eye and phase
# ============================================================================
import math

import numpy as np

UI     = 100e-12
PERIOD = 4 * UI


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number")
    return value


# ----------------------------------------------------------------------------
# Eye gaps
# ----------------------------------------------------------------------------

def eye_gap(modelled, measured):
    """|model - transistors| / transistors, in percent."""
    modelled = _finite("model figure", modelled)
    measured = _finite("transistor figure", measured)
    if measured <= 0 or modelled < 0:
        raise ValueError(f"eye figures must be open: model {modelled:g}, transistors {measured:g}")
    return 100.0 * abs(modelled - measured) / measured


# ----------------------------------------------------------------------------
# Phase against eye centre
# ----------------------------------------------------------------------------

def lane_lag(instants, offset, centre):
    """Whole UI by which D0's decisions trail the bits 4n, from 0 to 3.

    The channel's delay is no whole number of sampler periods, so the bit
    that D0 takes is known only up to this latency. It is taken once, from
    D0, and every sampler and stream is judged with it.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("decision instants are missing or not finite")
    offset = _finite("sampler offset", offset)
    centre = _finite("eye centre", centre)
    lags = np.round((instants + offset - centre) / UI).astype(int) % 4
    return int(np.argmax(np.bincount(lags, minlength=4)))


def designed_bits(instants, offset, centre, sampler, lag=0):
    """Bit that each decision of sampler s is designed to take.

    Ds takes bit 4n + s + lag, so the bit is the one of that form whose eye
    centre lies nearest the decision instant (clock crossing plus the
    sampler's offset). centre is the eye centre of bit 0.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("decision instants are missing or not finite")
    if isinstance(sampler, bool) or sampler not in (0, 1, 2, 3):
        raise ValueError(f"sampler must be 0 to 3, not {sampler!r}")
    if isinstance(lag, bool) or lag not in (0, 1, 2, 3):
        raise ValueError(f"lag must be 0 to 3, not {lag!r}")
    offset = _finite("sampler offset", offset)
    centre = _finite("eye centre", centre)
    periods = np.round((instants + offset - centre - (sampler + lag) * UI) / PERIOD).astype(int)
    return 4 * periods + sampler + lag


def decision_error(instants, offset, centre, sampler, lag=0):
    """Mean of decision instant less the eye centre of the designed bit, s.

    The error is not folded into one UI: a sampler that takes the bit
    next to its own reads a whole UI of error. Only the sampler period is
    folded, since which period a decision falls in is a matter of latency.
    """
    bits = designed_bits(instants, offset, centre, sampler, lag)
    error = np.asarray(instants, dtype=float) + float(offset) - (float(centre) + bits * UI)
    return float(np.mean(error))


def model_error(instant, centre):
    """The model's decision instant less the eye centre of bits 4n, s."""
    instant = _finite("model decision instant", instant)
    centre = _finite("model eye centre", centre)
    return (instant - centre + PERIOD / 2) % PERIOD - PERIOD / 2


def model_instant(phase0, delays, code, minus, offset):
    """The model's decision instant of a data sampler, s.

    It is bench phase 0 plus the clock path's delay at the sampler's own
    interpolator code, plus the sampler's offset. The clock path is
    characterised on the plus output, so a sampler on the minus output is
    placed half a sampler period later.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size == 0 or not np.all(np.isfinite(delays)):
        raise ValueError("clock path delays are missing or not finite")
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < delays.size:
        raise ValueError(f"code must be 0 to {delays.size - 1}, not {code!r}")
    if not isinstance(minus, (bool, np.bool_)):
        raise ValueError(f"minus must be True or False, not {minus!r}")
    return (_finite("bench phase", phase0) + float(delays[code]) + (PERIOD / 2 if minus else 0.0)
            + _finite("sampler offset", offset))


def model_sampler_error(instant, centre, sampler, lag=0):
    """The model's decision instant of Ds less the eye centre of its
    designed bits 4n + s + lag, s, folded only within a sampler period.
    centre is the model's eye centre of bit 0."""
    if isinstance(sampler, bool) or sampler not in (0, 1, 2, 3):
        raise ValueError(f"sampler must be 0 to 3, not {sampler!r}")
    if isinstance(lag, bool) or lag not in (0, 1, 2, 3):
        raise ValueError(f"lag must be 0 to 3, not {lag!r}")
    return model_error(_finite("model decision instant", instant) - (sampler + lag) * UI, centre)


def phase_gap(transistor_error, predicted_error):
    """Distance between the two phase errors, in UI."""
    transistor_error = _finite("transistor phase error", transistor_error)
    predicted_error = _finite("model phase error", predicted_error)
    for name, value in (("transistor", transistor_error), ("model", predicted_error)):
        if abs(value) > PERIOD / 2:
            raise ValueError(f"{name} phase error {value / UI:.3f} UI lies outside a sampler period")
    return abs(transistor_error - predicted_error) / UI


def phase_gaps(transistor_errors, predicted_errors):
    """Phase gap of each data sampler, transistors against the model's
    prediction for that sampler, and the worst of the four, in UI.

    Both map the sampler index (0 to 3) to its phase error in s. Returns
    ({sampler: gap}, worst).
    """
    for name, errors in (("transistor", transistor_errors), ("model", predicted_errors)):
        if not isinstance(errors, dict) or any(isinstance(key, bool) for key in errors) \
                or set(errors) != {0, 1, 2, 3}:
            raise ValueError(f"{name} phase errors must name the data samplers 0 to 3")
    gaps = {sampler: phase_gap(transistor_errors[sampler], predicted_errors[sampler])
            for sampler in range(4)}
    return gaps, max(gaps.values())
