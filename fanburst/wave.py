# ============================================================================
# fanburst/wave.py : edges, duty cycle and sampling of waveforms
# ============================================================================
import numpy as np


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise ValueError("waveform is empty or its time and value differ in length")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise ValueError("waveform has non-finite values or time runs backwards")
    return time, value


def crossings(time, value, level=0.0, direction=0):
    """Times where value crosses level, by linear interpolation.

    direction: +1 rising only, -1 falling only, 0 both.
    """
    time, value = _check(time, value)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if direction > 0:
        index = index[rising]
    elif direction < 0:
        index = index[~rising]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def duty_cycle(time, value, level=None):
    """High time over period, in percent, averaged over whole periods."""
    time, value = _check(time, value)
    if level is None:
        level = 0.5 * (value.max() + value.min())
    rise = crossings(time, value, level, +1)
    fall = crossings(time, value, level, -1)
    if rise.size < 2:
        raise ValueError("fewer than two rising edges")
    fall = fall[fall > rise[0]]
    periods = np.diff(rise)
    count = min(periods.size, fall.size)
    if count == 0:
        raise ValueError("no whole period")
    high = fall[:count] - rise[:count]
    return float(100.0 * np.sum(high) / np.sum(periods[:count]))


def sample(time, value, instants, threshold=0.0):
    """Bits decided by value against threshold at the given instants."""
    time, value = _check(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("sampling instant outside the waveform")
    return (np.interp(instants, time, value) > threshold).astype(np.int8)


def levels_at(time, value, instants):
    time, value = _check(time, value)
    return np.interp(np.asarray(instants, dtype=float), time, value)


def time_average(time, value, start=None):
    """Mean of value over time from start on, weighted by the time steps
    (trapezoidal), so a dense stretch of time points counts no more than a
    sparse one."""
    time, value = _check(time, value)
    if start is not None:
        keep = time >= start
        time, value = time[keep], value[keep]
    if time.size < 2 or not time[-1] > time[0]:
        raise ValueError("no time span to average over")
    return float(np.sum((value[1:] + value[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0]))
