# ============================================================================
# fanburst/interpolator.py : phase interpolator codes, phase table and INL
# ============================================================================
from dataclasses import dataclass

import numpy as np

from fanburst import wave

CODES    = 128
UNITS    = 32
PERIOD   = 400e-12
UI       = 100e-12


# ----------------------------------------------------------------------------
# Code to switch mapping
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Switches:
    s1: int
    s0: int
    weight: int

    @property
    def bits(self):
        """Levels of the cell's code pins, w0 first."""
        levels = {"s0": self.s0, "s1": self.s1}
        levels.update({f"w{bit}": (self.weight >> bit) & 1 for bit in range(5)})
        return levels

    @property
    def units_q(self):
        return self.weight + self.s0

    @property
    def units_i(self):
        return UNITS - self.units_q

    @property
    def sign_i(self):
        return -1 if self.s1 ^ self.s0 else 1

    @property
    def sign_q(self):
        return -1 if self.s1 else 1


def switches(code):
    """Pin levels for code n = 32 q + k.

    s1 s0 = q, and the weight word is k in even quadrants and 31 - k in odd
    ones. A set weight bit steers its units to Q, the fixed unit goes to Q
    when s0 is set, I is inverted when s1 xor s0 and Q when s1.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"interpolator code must be an integer 0 to {CODES - 1}, not {code!r}")
    quadrant, step = divmod(int(code), UNITS)
    weight = step if quadrant % 2 == 0 else UNITS - 1 - step
    return Switches(s1=quadrant >> 1, s0=quadrant & 1, weight=weight)


# ----------------------------------------------------------------------------
# Phase table from crossing times
# ----------------------------------------------------------------------------

def phase_table(edges, reference, windows, period=PERIOD):
    """Output phase of each code against the bench phase, in seconds.

    edges are the output's rising crossings, reference the rising crossings
    of the bench phase, and windows one (start, stop) pair a code. Each
    phase is the mean delay from the last reference edge, folded into one
    period around the first edge in the window.
    """
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if reference.size < 2 or not np.all(np.isfinite(reference)) or not np.all(np.isfinite(edges)):
        raise ValueError("reference or output edges are missing or not finite")
    table = []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size == 0:
            raise ValueError(f"no output edge between {start:.4g} and {stop:.4g} s")
        before = reference[reference <= inside[0]]
        if before.size == 0:
            raise ValueError(f"no reference edge before {inside[0]:.4g} s")
        delay = (inside - before[-1]) % period
        delay = (delay - delay[0] + period / 2) % period - period / 2 + delay[0]
        table.append(float(np.mean(delay)) % period)
    return np.array(table)


def steps(table, period=PERIOD):
    """Phase step from each code to the next, 127 wrapping to 0."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or table.size < 2 or not np.all(np.isfinite(table)):
        raise ValueError("phase table is empty or not finite")
    return (np.diff(np.r_[table, table[0]]) + period / 2) % period - period / 2


def monotonic_count(table, period=PERIOD):
    return int(np.sum(steps(table, period) > 0))


def inl(table, period=PERIOD, ui=UI, reference="mean"):
    """Largest deviation from the straight line of period/len(table) a code, in UI.

    reference="mean" removes the mean offset, "first" holds code 0 on the line.
    """
    step = steps(table, period)
    unwrapped = table[0] + np.r_[0.0, np.cumsum(step[:-1])]
    deviation = unwrapped - np.arange(len(step)) * period / len(step)
    if reference == "mean":
        deviation -= deviation.mean()
    elif reference == "first":
        deviation -= deviation[0]
    else:
        raise ValueError(f"reference must be 'mean' or 'first', not {reference!r}")
    return float(np.max(np.abs(deviation)) / ui)


# ----------------------------------------------------------------------------
# Ideal interpolation of two shaped edges
# ----------------------------------------------------------------------------

def shaped_clock(rise=0.0, poles=(), sine=False, period=PERIOD, points=8192):
    """One period of a +-1 clock, rising at t = 0, in periodic steady state.

    rise is the 0 to 100 % ramp of the current step, and poles the time
    constants of the summing node that shape it.
    """
    time = np.arange(points) * period / points
    if sine:
        return time, np.sin(2 * np.pi * time / period)
    phase = (time + period / 4) % period - period / 4
    ramp = (lambda x: np.clip(2 * x / rise, -1, 1)) if rise > 0 else np.sign
    value = np.where(phase < period / 4, ramp(phase), -ramp(phase - period / 2))
    spectrum = np.fft.rfft(value)
    frequency = np.fft.rfftfreq(points, period / points)
    for tau in poles:
        spectrum = spectrum / (1 + 2j * np.pi * frequency * tau)
    return time, np.fft.irfft(spectrum, points)


def ideal_table(rise=0.0, poles=(), sine=False, period=PERIOD, points=8192):
    """Rising crossing of I and Q clocks mixed by each code's switches."""
    time, clock = shaped_clock(rise, poles, sine, period, points)
    lagging = np.roll(clock, points // 4)
    both = np.r_[time, time + period]
    table = []
    for code in range(CODES):
        state = switches(code)
        mixed = state.sign_i * state.units_i * clock + state.sign_q * state.units_q * lagging
        rising = wave.crossings(both, np.r_[mixed, mixed], 0.0, +1)
        rising = rising[rising < period]
        if rising.size != 1:
            raise ValueError(f"code {code}: {rising.size} rising crossings in one period")
        table.append(rising[0])
    return np.array(table)


# ----------------------------------------------------------------------------
# Sweep plan
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Change:
    time: float
    code: int
    late: frozenset = frozenset()


def code_hold(code, boundary=6):
    """Periods a sweep holds code, entered from the code below it.

    A code entered across a quadrant waits for the filtered I sign, which
    reaches its switches up to 1.3 ns after the pins at ss. Its edge then
    overshoots by several picoseconds, and four periods read code 32 at ss
    0.4 ps after code 33.
    """
    return boundary if code % UNITS == 0 else 2


def sweep_plan(first, after, settle, holds=code_hold, period=PERIOD):
    """Code changes and measuring windows for one transient through every code.

    first is the expected rising output edge of code 0 where its settling
    starts, and every code is expected one step later than the one below.
    Each code is measured on the last rising edge of its hold, and the next
    change comes after that edge, so no measured edge sees the next code.

    Returns the changes (the first holds from t = 0), one window a code and
    the stop time.
    """
    if settle < 1 or not 0 < after < period / 2:
        raise ValueError("bad sweep plan settings")
    step = period / CODES
    changes, windows = [Change(0.0, 0)], []
    periods = settle
    measured = first + settle * period
    windows.append((measured - period / 2, measured + period / 2))
    for code in range(1, CODES):
        changes.append(Change(measured + after, code))
        periods += holds(code)
        measured = first + periods * period + code * step
        windows.append((measured - period / 2, measured + period / 2))
    return changes, windows, windows[-1][1] + period / 4


def measured_edges(edges, windows):
    """First rising edge inside each window."""
    edges = np.asarray(edges, dtype=float)
    found = []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size == 0:
            raise ValueError(f"no output edge between {start:.4g} and {stop:.4g} s")
        found.append(inside[0])
    return np.array(found)


def change_margins(changes, measured):
    """Time from each code's measured edge to the next code's change."""
    times = np.array([change.time for change in changes[1:]])
    if times.size != len(measured) - 1:
        raise ValueError("one measured edge a code is needed")
    return times - np.asarray(measured, dtype=float)[:-1]


def code_duty(rising, falling, measured, period=PERIOD):
    """Duty error at each measured rising edge, in seconds: the mean of the
    falling edges before and after it, less the edge itself.

    Taking both falling edges cancels a phase that still drifts evenly
    across the period.
    """
    falling = np.asarray(falling, dtype=float)
    duty = []
    for edge in np.asarray(measured, dtype=float):
        before, after = falling[falling < edge], falling[falling > edge]
        if before.size == 0 or after.size == 0 or after[0] - before[-1] >= 1.5 * period:
            raise ValueError(f"no falling edges on both sides of {edge:.4g} s")
        duty.append((before[-1] + after[0]) / 2 - edge)
    return np.array(duty)


def single_bit_codes():
    """Codes whose pins differ from those of the code below in w0 alone."""
    found = []
    for code in range(CODES):
        old, new = switches((code - 1) % CODES).bits, switches(code).bits
        if [pin for pin in new if new[pin] != old[pin]] == ["w0"]:
            found.append(code)
    return found


def worst(values):
    """Largest magnitude among values, and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("values are missing or not finite")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index


def pin_edges(changes, skew=0.0):
    """Start times and new levels of every code pin's moves, pin by pin.

    The pins in a change's late set move skew later than the others.
    """
    if skew < 0:
        raise ValueError("skew must not be negative")
    edges = {}
    for pin in switches(changes[0].code).bits:
        level = switches(changes[0].code).bits[pin]
        moves = []
        for change in changes[1:]:
            new = switches(change.code).bits[pin]
            if new != level:
                moves.append((change.time + (skew if pin in change.late else 0.0), new))
                level = new
        edges[pin] = moves
    return edges


def sharpness(edge, period=PERIOD):
    """k of a tanh(k sin(wt)) / tanh(k) clock whose 10-90 % edge takes edge seconds."""
    if not 0 < edge < period / 4:
        raise ValueError(f"edge {edge!r} s does not fit a quarter period")
    return float(np.arctanh(0.8) / np.sin(np.pi * edge / period))


# ----------------------------------------------------------------------------
# Retimed carries and quadrant boundaries
# ----------------------------------------------------------------------------

WORD = 8 * PERIOD

# Every carry and every quadrant boundary, lower code first
CODE_PAIRS = ((15, 16), (31, 32), (47, 48), (63, 64), (79, 80), (95, 96), (111, 112), (127, 0))


def retime_plan(first_fall, launch, orders, pairs=CODE_PAIRS, word=WORD):
    """Code changes for a transient in which a bank retimes the code pins.

    The logic launches a code launch after a rising word clock edge, and the
    bank takes it on the next falling edge, half a word later. The falling
    edge first_fall takes the first pair's lower code. From the next falling
    edge on, each word enters a pair's upper code, returns to its lower code
    or jumps to the next pair's lower code. Entries and returns are measured,
    with late pins orders[0] and orders[1] on the first two pairs and the
    other way round on the next two, and so on. Jumps have no late pins.

    Returns the changes, one (falling edge, next falling edge) window for
    every measured change, and the stop time.
    """
    if len(orders) != 2 or launch <= 0 or launch >= word / 2 or first_fall < word / 2:
        raise ValueError("bad retime plan settings")
    for low, high in pairs:
        if not (0 <= low < CODES and high == (low + 1) % CODES):
            raise ValueError(f"{low} and {high} are not neighbouring codes")
    changes, cases = [Change(0.0, pairs[0][0])], []
    fall = first_fall
    for index, (low, high) in enumerate(pairs):
        if index:
            fall += word
            changes.append(Change(fall - word / 2 + launch, low))
        enter, leave = (orders[0], orders[1]) if index // 2 % 2 == 0 else (orders[1], orders[0])
        for code, late in ((high, enter), (low, leave)):
            fall += word
            changes.append(Change(fall - word / 2 + launch, code, frozenset(late)))
            cases.append((fall, fall + word))
    return changes, cases, fall + word


def displacement(edges, cases, settled=3, span=8, period=PERIOD):
    """Largest distance of an output edge from the nearer of the old and new
    codes' settled edges, in steps of period/CODES.

    edges are the output's rising crossings and cases one (start, stop) pair
    a code change, which takes effect after start and has settled before
    stop. The old code's edge is the mean of the settled edges before start,
    the new code's that of the last settled edges before stop, and every
    edge from start to stop counts. Edges are counted whole periods apart,
    so a lost or added period shows as a move of a period. A change whose
    settled edges lie more than span steps apart counts that whole distance.
    """
    edges = np.asarray(edges, dtype=float)
    if not np.all(np.isfinite(edges)) or len(cases) == 0:
        raise ValueError("output edges are not finite or no change is given")
    step = period / CODES
    worst = 0.0
    for start, stop in cases:
        before = edges[edges < start][-settled:]
        after = edges[(edges >= start) & (edges < stop)]
        if before.size < settled or after.size < settled + 1:
            raise ValueError(f"too few output edges around the change at {start:.4g} s")
        sequence = np.r_[before, after]
        phase = sequence - sequence[0] - np.arange(sequence.size) * period
        old, new = np.mean(phase[:settled]), np.mean(phase[-settled:])
        moved = phase[settled:]
        distance = np.minimum(np.abs(moved - old), np.abs(moved - new))
        worst = max(worst, float(np.max(distance)) / step)
        if abs(new - old) > span * step:
            worst = max(worst, abs(new - old) / step)
    return worst


def duty_error(time, value, windows, period=PERIOD):
    """Mean time from a rising zero crossing to the next falling one, less
    half a period, over the rising crossings inside the windows, in seconds."""
    rising = wave.crossings(time, value, 0.0, +1)
    falling = wave.crossings(time, value, 0.0, -1)
    highs = []
    for start, stop in windows:
        for edge in rising[(rising >= start) & (rising < stop)]:
            later = falling[falling > edge]
            if later.size:
                highs.append(later[0] - edge)
    if not highs:
        raise ValueError("no whole high phase inside the windows")
    return float(np.mean(highs) - period / 2)


def retime_spread(time, pins, clock_edges, threshold, window):
    """Largest spread of the pins' first threshold crossings after each clock
    edge, in seconds.

    pins maps a name to its waveform. Only pins that cross within window
    after an edge count, and an edge with fewer than two such pins is left out.
    """
    spread = None
    crossings = {name: wave.crossings(time, value, threshold) for name, value in pins.items()}
    for edge in clock_edges:
        first = [found[(found > edge) & (found < edge + window)][:1] for found in crossings.values()]
        first = np.concatenate(first)
        if first.size >= 2:
            spread = max(spread or 0.0, float(np.ptp(first)))
    if spread is None:
        raise ValueError("no clock edge moved two pins")
    return spread
