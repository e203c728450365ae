# ============================================================================
# fanburst/response.py : return loss and CTLE boost from AC sweeps
# ============================================================================
import numpy as np


def _sweep(freq, value):
    freq = np.asarray(freq, dtype=float)
    value = np.asarray(value)
    if freq.ndim != 1 or freq.size < 2 or freq.shape != value.shape:
        raise ValueError("sweep is empty or its frequency and value differ in length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(value))):
        raise ValueError("sweep has non-finite values")
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("sweep frequencies must rise from zero or above")
    return freq, value


# ----------------------------------------------------------------------------
# Termination
# ----------------------------------------------------------------------------

def return_loss_db(freq, impedance, reference=100.0, stop=5e9):
    """Worst return loss in dB of a complex impedance against reference,
    from the first point up to stop. The sweep must start within 1% of stop
    of zero and reach stop."""
    freq, impedance = _sweep(freq, impedance)
    if reference <= 0:
        raise ValueError("reference impedance must be positive")
    if freq[0] > 0.01 * stop or freq[-1] < stop * (1 - 1e-9):
        raise ValueError("sweep does not cover zero to stop")
    band = freq <= stop * (1 + 1e-9)
    gamma = np.abs((impedance[band] - reference) / (impedance[band] + reference))
    worst = float(np.max(gamma))
    if worst == 0:
        return float("inf")
    return float(-20 * np.log10(worst))


# ----------------------------------------------------------------------------
# Boost
# ----------------------------------------------------------------------------

def magnitude_at(freq, response, at):
    """|response| at one frequency, interpolated on log axes."""
    freq, response = _sweep(freq, response)
    magnitude = np.abs(response)
    if at < freq[0] or at > freq[-1] * (1 + 1e-9):
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    if np.any(magnitude <= 0) or freq[0] <= 0:
        raise ValueError("log interpolation needs positive frequencies and magnitudes")
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(magnitude))))


def boost_db(freq, response, at=5e9):
    """|H(at)| / |H(DC)| in dB, with the first point of the sweep as DC.
    That point must lie at least two decades below at."""
    freq, response = _sweep(freq, response)
    if freq[0] > at / 100:
        raise ValueError("sweep starts too high to stand for DC")
    return float(20 * np.log10(magnitude_at(freq, response, at) / np.abs(response[0])))


def code_figures(boosts, min_step=1.0):
    """Figures of a boost table in code order.

    codes counts the first code and every code whose boost differs from the
    previous code's by at least min_step dB. step_max is the largest
    difference between adjacent codes, whatever its sign.
    """
    boosts = np.asarray(boosts, dtype=float)
    if boosts.ndim != 1 or boosts.size < 2 or not np.all(np.isfinite(boosts)):
        raise ValueError("need a finite boost for at least two codes")
    steps = np.abs(np.diff(boosts))
    return {
        "boost_min_db": float(boosts.min()),
        "boost_max_db": float(boosts.max()),
        "codes": int(1 + np.count_nonzero(steps >= min_step)),
        "step_max_db": float(steps.max()),
    }


def bandwidth_hz(freq, response, drop_db=3.0):
    """First frequency where |response| falls drop_db below its first point."""
    freq, response = _sweep(freq, response)
    if freq[0] <= 0 or response[0] == 0:
        raise ValueError("bandwidth needs a positive first frequency and response")
    level = 20 * np.log10(np.abs(response) / np.abs(response[0]))
    below = np.nonzero(level <= -drop_db)[0]
    if below.size == 0:
        raise ValueError("response never falls by the given drop within the sweep")
    k = below[0]
    if k == 0:
        raise ValueError("response starts below its own reference")
    x0, x1 = np.log(freq[k - 1]), np.log(freq[k])
    y0, y1 = level[k - 1], level[k]
    return float(np.exp(x0 + (-drop_db - y0) * (x1 - x0) / (y1 - y0)))
