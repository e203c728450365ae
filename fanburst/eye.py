# ============================================================================
# fanburst/eye.py : eye height, width and centre
# ============================================================================
"""Eye of a differential waveform folded over a set of bit periods.

The waveform is cut into periods of one UI starting at the given times and
overlaid. At a slicing level the horizontal opening is the widest phase
interval that no trace crosses, taken around the period as a circle, so the
result does not depend on where the periods start. The vertical opening at a
phase is the gap between the lowest trace above the level and the highest
trace below it. The bit values are not used: a bit that never reaches the
level counts as the other value.

Every result gives the centre as an offset in seconds from the period
starts, in [0, ui). Heights are in mV (differential volts in), widths in UI.
"""
from dataclasses import dataclass

import numpy as np

from fanburst import wave

UI          = 100e-12
PHASES      = 200       # samples per UI
LEVELS      = 201       # slicing levels searched
MIN_PERIODS = 8
MIN_SHARE   = 0.4       # least share of ones, and of zeros, at the centre


@dataclass(frozen=True)
class Eye:
    height_mv: float
    width_ui: float
    level_v: float
    centre_s: float


# ----------------------------------------------------------------------------
# Folding
# ----------------------------------------------------------------------------

def fold(time, value, starts, ui=UI, phases=PHASES):
    """Traces of each period on a common phase grid, endpoint included."""
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size < MIN_PERIODS:
        raise ValueError(f"an eye needs at least {MIN_PERIODS} bit periods")
    if not np.all(np.isfinite(starts)) or np.any(np.diff(starts) <= 0):
        raise ValueError("period starts must be finite and increasing")
    if not ui > 0:
        raise ValueError("ui must be positive")
    time = np.asarray(time, dtype=float)
    if time.size < 2 or starts[0] < time[0] or starts[-1] + ui > time[-1]:
        raise ValueError("the waveform does not cover every bit period")
    grid = np.linspace(0.0, ui, phases + 1)
    instants = starts[:, None] + grid[None, :]
    traces = wave.levels_at(time, value, instants.ravel()).reshape(instants.shape)
    return grid, traces


def crossing_phases(grid, traces, level):
    """Phases where any trace crosses level, by linear interpolation."""
    above = traces > level
    period, index = np.nonzero(above[:, 1:] != above[:, :-1])
    before = traces[period, index]
    after = traces[period, index + 1]
    fraction = (level - before) / (after - before)
    return grid[index] + fraction * (grid[index + 1] - grid[index])


def widest_gap(phases, ui):
    """Widest circular gap between crossings: (width in s, centre offset)."""
    if phases.size == 0:
        return ui, 0.5 * ui
    ordered = np.sort(phases % ui)
    gaps = np.diff(np.append(ordered, ordered[0] + ui))
    index = int(np.argmax(gaps))
    return float(gaps[index]), float((ordered[index] + 0.5 * gaps[index]) % ui)


def vertical(time, value, starts, offset, level):
    levels = wave.levels_at(time, value, np.asarray(starts) + offset)
    upper = levels[levels > level]
    lower = levels[levels <= level]
    if upper.size == 0 or lower.size == 0:
        return 0.0
    return float(upper.min() - lower.max())


def level_gap(grid, traces, level, ui):
    # A level that every trace stays on one side of is no eye
    if traces.min() >= level or traces.max() <= level:
        return None
    width, offset = widest_gap(crossing_phases(grid, traces, level), ui)

    # A level that only clips the odd peak is no eye either
    index = min(int(offset / grid[1]), grid.size - 2)
    fraction = offset / grid[1] - index
    column = traces[:, index] + fraction * (traces[:, index + 1] - traces[:, index])
    share = np.count_nonzero(column > level) / column.size
    if min(share, 1 - share) < MIN_SHARE:
        return None
    return width, offset


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def opening(time, value, starts, level, ui=UI):
    """Eye at one slicing level."""
    grid, traces = fold(time, value, starts, ui)
    found = level_gap(grid, traces, level, ui)
    if found is None:
        raise ValueError(f"no eye at the level {level:g} V")
    width, offset = found
    height = vertical(time, value, starts, offset, level) if width > 0 else 0.0
    return Eye(1e3 * height, width / ui, float(level), offset)


def measure(time, value, starts, ui=UI):
    """Eye at the slicing level that gives the widest opening.

    Levels are searched on an even grid between the lowest and highest
    trace values. A level counts only where at least two fifths of the
    traces lie on each side of it at the centre of its opening. With a
    fifth, an under-equalised eye whose runs of ones form a band of their
    own was sliced between that band and the single ones, which gave a
    wider opening than the data eye and chose a CTLE code by it. Where several
    levels give the same width, the middle one is kept, so a symmetric eye
    is sliced at its centre.
    """
    grid, traces = fold(time, value, starts, ui)
    low, high = traces.min(), traces.max()
    if not high > low:
        raise ValueError("the waveform is flat, so it has no eye")

    levels = np.linspace(low, high, LEVELS)[1:-1]
    widths = np.full(levels.size, -1.0)
    offsets = np.zeros(levels.size)
    for index, level in enumerate(levels):
        found = level_gap(grid, traces, level, ui)
        if found is not None:
            widths[index], offsets[index] = found

    best = widths.max()
    if best < 0:
        raise ValueError("no level has ones and zeros on either side, so there is no eye")
    tied = np.nonzero(widths >= best - 1e-6 * ui)[0]
    index = tied[len(tied) // 2]
    level, offset = levels[index], offsets[index]
    height = vertical(time, value, starts, offset, level)
    return Eye(1e3 * height, best / ui, float(level), float(offset))


def centre(time, value, starts, threshold=0.0, ui=UI):
    """Middle of the horizontal opening at threshold, as an offset in s."""
    eye = opening(time, value, starts, threshold, ui)
    if eye.width_ui <= 0:
        raise ValueError(f"the eye is closed at {threshold:g} V")
    return eye.centre_s


def bit_centre(time, value, starts, bits, first, threshold=0.0, ui=UI):
    """Eye centre of bit 0, in s on the waveform's own time axis.

    starts are the period starts of bits first, first + 1, ... The folded
    eye gives the centre within a UI. The whole number of UI is the one
    whose decisions at the centres reproduce the bits sent, and a centre
    with any bit wrong is refused, so a slip of whole bits cannot hide in
    the fold.
    """
    bits = np.asarray(bits)
    starts = np.asarray(starts, dtype=float)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("sent bits must be a sequence of 0 and 1")
    if first < 0 or first + starts.size > bits.size:
        raise ValueError("the period starts run past the bits sent")
    offset = centre(time, value, starts, threshold, ui)
    time = np.asarray(time, dtype=float)

    best = None
    for shift in (-1, 0, 1):
        instants = starts + offset + shift * ui
        keep = (instants >= time[0]) & (instants <= time[-1])
        decided = (wave.levels_at(time, value, instants[keep]) > threshold).astype(int)
        errors = int(np.count_nonzero(decided != bits[first:first + starts.size][keep]))
        if best is None or errors < best[0]:
            best = (errors, shift)
    if best[0] > 0:
        raise ValueError(f"{best[0]} bits are wrong at the eye centre")
    return float(starts[0] - first * ui + offset + best[1] * ui)
