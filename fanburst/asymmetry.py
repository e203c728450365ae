# ============================================================================
# fanburst/asymmetry.py : slicing level and rise-to-fall skew
# ============================================================================
"""Systematic asymmetry of a differential data waveform.

The slicing level is the level of the widest eye opening (eye.measure). The
rise-to-fall skew is the mean phase of the falling crossings minus that of
the rising ones, both taken within the UI as circular means, so a positive
skew means that falling edges arrive late.

A pattern that is not balanced shifts both figures through intersymbol
interference, even through a linear and symmetric path. The circuit's own
part is therefore half the sum of the figures for a pattern and for its
complement (balanced), because a symmetric circuit gives exactly opposite
figures for the two.
"""
from dataclasses import dataclass

import numpy as np

from fanburst import eye, wave

UI            = 100e-12
MIN_EDGES     = 4
MIN_RESULTANT = 0.5     # edges spread more widely over the UI than this are no eye


@dataclass(frozen=True)
class Asymmetry:
    level_v: float
    skew_s: float


# ----------------------------------------------------------------------------
# Single waveform
# ----------------------------------------------------------------------------

def slicing_level(time, value, starts, ui=UI):
    """Level (V) of the widest eye opening over the given bit periods."""
    return eye.measure(time, value, starts, ui).level_v


def _mean_phase(edges, ui, kind):
    if edges.size < MIN_EDGES:
        raise ValueError(f"only {edges.size} {kind} edges, at least {MIN_EDGES} needed")
    angle = 2 * np.pi * edges / ui
    resultant = np.hypot(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    if resultant < MIN_RESULTANT:
        raise ValueError(f"{kind} edges are spread over the UI, so there is no eye")
    return np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * np.pi) * ui


def edge_skew(time, value, start, stop, ui=UI, level=0.0):
    """Falling minus rising crossing phase (s) at level, from start to stop."""
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise ValueError("the window must be finite and end after it starts")
    if not ui > 0:
        raise ValueError("ui must be positive")
    rise = wave.crossings(time, value, level, +1)
    fall = wave.crossings(time, value, level, -1)
    rise = rise[(rise >= start) & (rise <= stop)]
    fall = fall[(fall >= start) & (fall <= stop)]
    skew = _mean_phase(fall, ui, "falling") - _mean_phase(rise, ui, "rising")
    return float((skew + ui / 2) % ui - ui / 2)


def measure(time, value, starts, ui=UI, level=0.0):
    """Slicing level and skew (at level) over the bit periods in starts."""
    starts = np.asarray(starts, dtype=float)
    found = slicing_level(time, value, starts, ui)
    skew = edge_skew(time, value, starts[0], starts[-1] + ui, ui, level)
    return Asymmetry(found, skew)


# ----------------------------------------------------------------------------
# Pattern and complement
# ----------------------------------------------------------------------------

def balanced(pattern, complement):
    """The circuit's own part from the figures of a pattern and its complement."""
    for item in (pattern, complement):
        if not (np.isfinite(item.level_v) and np.isfinite(item.skew_s)):
            raise ValueError("asymmetry figures must be finite")
    return Asymmetry(0.5 * (pattern.level_v + complement.level_v),
                     0.5 * (pattern.skew_s + complement.skew_s))


# ----------------------------------------------------------------------------
# Input offset
# ----------------------------------------------------------------------------

def input_offset(swept, output):
    """Input (V) at which output crosses zero on a monotonic input sweep.

    The sweep must cross exactly once, so a sweep that is too narrow, an
    amplifier stuck at one side or a latch that toggles on the way all fail.
    """
    swept = np.asarray(swept, dtype=float)
    output = np.asarray(output, dtype=float)
    if swept.size < 3 or swept.shape != output.shape:
        raise ValueError("the sweep is empty or its input and output differ in length")
    if not (np.all(np.isfinite(swept)) and np.all(np.isfinite(output))):
        raise ValueError("the sweep holds non-finite values")
    step = np.diff(swept)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise ValueError("the swept input is not monotonic")
    if step[0] < 0:
        swept, output = swept[::-1], output[::-1]
    found = wave.crossings(swept, output, 0.0)
    if found.size != 1:
        raise ValueError(f"the output crosses zero {found.size} times over the sweep")
    return float(found[0])


# ----------------------------------------------------------------------------
# Both ends of the temperature range
# ----------------------------------------------------------------------------

def worse_offset(first, second):
    """The offset of larger magnitude, with its sign."""
    if not (np.isfinite(first) and np.isfinite(second)):
        raise ValueError("offsets must be finite")
    return float(second if abs(second) > abs(first) else first)


def worst_of_ends(corner, other):
    """Corner figures with errors, margin and offset replaced by the worse
    of the two temperature ends; keys missing from other are kept."""
    worst = dict(corner)
    if "errors" in other:
        worst["errors"] = max(corner["errors"], other["errors"])
    if "margin_mv" in other:
        worst["margin_mv"] = min(corner["margin_mv"], other["margin_mv"])
    if "offset_mv" in other:
        worst["offset_mv"] = worse_offset(corner["offset_mv"], other["offset_mv"])
    return worst
