# ============================================================================
# fanburst/link.py : bit-by-bit sampler model around the loop
# ============================================================================
"""Samplers of the receive slice, one 32-bit word at a time.

The front end is linear up to the LA's limiter, so the signal at the
sampler inputs is a sum of characterised pulse responses, limited:

    v_lin(t) = sum_k a_k p(t - k UI) + G_la v_os,     a_k = +1 or -1
    v(t)     = A tanh(v_lin(t) / A),                  A = la swing / 2

p is the response of CTLE and LA to one driver bit of +400 mV (open
circuit), and v_os the input-referred offset of CTLE and LA at the LA
input. A sample decides 1 when v > 0.

Sampler j of interpolator x in sampler period n decides at

    t = t0 + n T (1 + ppm 1e-6) + start + phi_x + slot_j + t_s
        + drift(t) + rj + dj

with T = 400 ps, phi_x the unwrapped clock delay of x's code from the
characterised table (INL included), slot_j 0 or T/2 (plus and minus
outputs), t_s the sampler's decision instant after its clock crossing,
rj Gaussian and dj dual-Dirac (+-dj_pp/2), drawn afresh at every instant.
A positive ppm means the bench clock is that much slower than the data,
so the instants slip later against the data.

Words are time-ordered. Data bit k is D(k mod 4) of period 8w + k // 4,
and edge bit k the edge sample between data bits k and k + 1. A word
reaches the logic PATH_WORDS calls after it was sampled.

Each call of word() stands for one word-clock period, from the rise that
launched the codes it is given to the next rise (in run_burst, the edge of
the loop step before the call), and the word's first sampler period is
taken to start at that rise. The codes reach the
interpolator pins code_delay_s after that rise (the retiming bank takes
them on the fall and drives its pins after its own delay), so a change
lands at the first sampler period of the word that starts at or after
code_delay_s:

    landing = ceil(code_delay_s / T)

Periods before it keep the codes of the call before. The word in which a
change lands is the bank's word (BANK_WORDS), and only the word after it is
sampled wholly on the new codes.
"""
import math
import sys
from dataclasses import dataclass

import numpy as np

from fanburst import eye, model, prbs

UI           = model.UI
PERIOD       = model.PERIOD
CODES        = model.CODES
WORD_BITS    = 32
WORD_PERIODS = WORD_BITS // 4
GRID         = 64            # pulse table points a UI

# A word sampled between two word-clock edges is loaded by the
# deserialisers about 1 ns after the second edge (24 UI of demux, converter
# and load) and captured by the logic at the third. The loop step after
# word() stands for the edge that ends the word just sampled, so the logic
# gets the word before it.
PATH_WORDS = 1

# A code change lands inside the word sampled after its launch
BANK_WORDS = 1

PULSE_LEAD  = 16             # UI of settled input before the test pulse
PULSE_SPAN  = 160            # UI of response kept after it
PULSE_FLOOR = 1e-4           # tail below this share of the peak is dropped
EYE_BITS    = 3 * 127        # PRBS7 bits of the eye that sets eye centre

CODE_KEYS  = ("pi_d0", "pi_e0", "pi_d1", "pi_e1")

# Interpolator, its slot against pi_d0 and the samplers on its outputs as
# (kind, sampler, output delay). The edge interpolators take the bench
# phases 45 degrees later than the table's, which is 50 ps.
CLOCKS = {
    "pi_d0": (0.0,        0.0,        [("d", 0, 0.0), ("d", 2, PERIOD / 2)]),
    "pi_d1": (UI,         0.0,        [("d", 1, 0.0), ("d", 3, PERIOD / 2)]),
    "pi_e0": (UI / 2,     PERIOD / 8, [("e", 0, 0.0), ("e", 2, PERIOD / 2)]),
    "pi_e1": (3 * UI / 2, PERIOD / 8, [("e", 1, 0.0), ("e", 3, PERIOD / 2)]),
}


class LinkError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Drift of the clock path
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Drift:
    """Clock-path delay added during a run, in s, against the time since
    the link's origin: a linear ramp of ramp_delay_s over ramp_s (one end
    of the temperature range to the other) and a step of step_delay_s at
    step_s (the supply step)."""
    ramp_delay_s: float = 0.0
    ramp_s: float = 1.0
    step_delay_s: float = 0.0
    step_s: float = math.inf

    def __post_init__(self):
        values = (self.ramp_delay_s, self.ramp_s, self.step_delay_s)
        if not all(math.isfinite(value) for value in values) or not self.ramp_s > 0:
            raise LinkError("drift delays and ramp time must be finite, the ramp time positive")
        if abs(self.ramp_delay_s) > PERIOD or abs(self.step_delay_s) > PERIOD:
            raise LinkError("a drift of more than a sampler period is not a drift")

    def __call__(self, time_s):
        time_s = np.asarray(time_s, dtype=float)
        ramp = self.ramp_delay_s * np.clip(time_s / self.ramp_s, 0.0, 1.0)
        return ramp + np.where(time_s >= self.step_s, self.step_delay_s, 0.0)


# ----------------------------------------------------------------------------
# Pulse response and eye centre per CTLE code
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Front:
    start_s: float          # first tap, from the launch of the bit
    table: np.ndarray       # taps x (GRID + 1), V
    centre_s: float         # eye centre of bit 0 at the threshold, from its launch
    open: bool              # False when the eye is closed and centre_s is the pulse peak


def pulse(char, code):
    """Sampler-input response (before the limiter) to one +400 mV bit,
    as (time from the bit's launch, value)."""
    lead = np.zeros(PULSE_LEAD, dtype=int)
    bits = np.r_[lead, 1, np.zeros(PULSE_SPAN, dtype=int)]
    time, source = model.driver(bits, step=UI / GRID, tail=0.0)
    responses = [char["ctle"][code], char["la"]]
    linear = model.convolve(time, source, responses)
    settled = source[0] * np.prod([model.dc_gain(response) for response in responses])
    return time - PULSE_LEAD * UI, (linear - settled) / 2


def pulse_table(time, value):
    """Taps of the pulse on a GRID-a-UI table, and the first tap's time."""
    peak = np.abs(value).max()
    if not peak > 0 or not np.all(np.isfinite(value)):
        raise LinkError("the front end passes no pulse")
    kept = np.nonzero(np.abs(value) > PULSE_FLOOR * peak)[0]
    first = max(kept[0] - GRID, 0)
    if np.argmax(np.abs(value)) > value.size // 2:
        raise LinkError("the pulse peaks late in its record, so the front end's delay is wrong")

    # The slow tail is cut at the record's end. Bursts of 1010 and PRBS7
    # are balanced, so the bits beyond it nearly cancel.
    taps = min(int(math.ceil((kept[-1] + GRID - first) / GRID)), (value.size - 1 - first) // GRID)
    table = np.array([value[first + m * GRID: first + m * GRID + GRID + 1] for m in range(taps)])
    return float(time[first]), table


def superpose(start_s, table, levels, instants):
    """v_lin at instants (s from the launch of bit 0); levels(k) gives
    a_k for an array of bit indices."""
    position = (np.asarray(instants, dtype=float) - start_s) / UI
    whole = np.floor(position).astype(np.int64)
    fine = (position - whole) * GRID
    index = np.minimum(fine.astype(np.int64), GRID - 1)
    weight = (fine - index)[:, None]
    taps = np.arange(table.shape[0])
    shape = table[:, index].T * (1 - weight) + table[:, index + 1].T * weight
    return np.sum(levels(whole[:, None] - taps[None, :]) * shape, axis=1)


# Fronts already built, by characterisation, CTLE code and offset. Each
# entry holds its characterisation too, so that the id stays its own.
FRONTS = {}


# ----------------------------------------------------------------------------
# Link
# ----------------------------------------------------------------------------

class Link:
    """Samplers, interpolators and deserialiser path of the receive slice.

    char is a characterisation from fanburst.model for the given channel,
    or a dict of them by channel name. bits is the pattern sent, an int
    for that many PRBS7 bits or a sequence of 0 and 1. Before bit 0 the
    driver holds bit 0's level, and after the last bit the pattern starts
    again at bit repeat.
    """

    def __init__(self, char, channel, ctle_code, bits, seed, ppm=0.0, start_phase_ui=0.0,
                 offset_v=0.0, rj_rms_ui=model.RJ_RMS_UI, dj_pp_ui=model.DJ_PP_UI,
                 drift=None, repeat=0, phase0_s=None):
        if isinstance(char, dict) and "ctle" not in char:
            if channel not in char:
                raise LinkError(f"no characterisation for the channel {channel!r}")
            char = char[channel]
        self.char = model.prepared(char)
        self.channel = channel

        if isinstance(bits, (int, np.integer)) and not isinstance(bits, bool):
            if bits < 8:
                raise LinkError("a PRBS7 pattern needs at least 8 bits")
            bits = prbs.prbs7(int(bits))
        bits = np.asarray(bits)
        if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
            raise LinkError("bits must be a sequence of 0 and 1, two or more")
        if not 0 <= repeat < bits.size - 1:
            raise LinkError("repeat must be a bit index before the last bit")
        self.bits = bits.astype(np.int8)
        self.repeat = int(repeat)
        self.extended = np.zeros(0)

        for name, value in (("ppm", ppm), ("start_phase_ui", start_phase_ui), ("offset_v", offset_v),
                            ("rj_rms_ui", rj_rms_ui), ("dj_pp_ui", dj_pp_ui)):
            if isinstance(value, bool) or not math.isfinite(value):
                raise LinkError(f"{name} must be a finite number")
        if rj_rms_ui < 0 or dj_pp_ui < 0 or rj_rms_ui > 0.5 or dj_pp_ui > 1.0:
            raise LinkError("jitter must be positive or zero and below a UI")
        if abs(ppm) > 1e4:
            raise LinkError("ppm beyond 1 % is no frequency offset")
        if drift is not None and not callable(drift):
            raise LinkError("drift must be a callable of time, such as Drift")

        self.ppm = float(ppm)
        self.start_s = float(start_phase_ui) * UI
        self.offset_v = float(offset_v)
        self.rj_s = float(rj_rms_ui) * UI
        self.dj_s = float(dj_pp_ui) * UI
        self.rj_rms_ui = float(rj_rms_ui)
        self.dj_pp_ui = float(dj_pp_ui)
        self.drift = drift
        self.rng = np.random.default_rng(seed)
        self.la_gain = model.dc_gain(self.char["la"])
        self.landing = int(math.ceil(self.char["code_delay_s"] / PERIOD - 1e-9))
        if not 0 < self.landing < WORD_PERIODS:
            raise LinkError("code_delay_s must land the codes inside the word after their launch")
        self.swing_v = self.char["la_swing_v"]
        self.delays = self.char["clock_delay_s"]

        self.fronts = {}
        self.ctle_code = self._check_ctle(ctle_code)
        self.front = self._front(self.ctle_code)

        # time origin: with code 0 and no start phase, D0 decides on bit 0's eye
        centre = self.front.centre_s
        self.origin_s = UI * math.floor(centre / UI) - self.delays[0] - self.char["sampler_offset_s"]

        # A bench phase 0 crossing given in absolute time puts the sampler
        # clocks where the transistor lane has them, so its codes carry over.
        if phase0_s is not None:
            if isinstance(phase0_s, bool) or not math.isfinite(phase0_s):
                raise LinkError("phase0_s must be a finite time")
            self.start_s += float(phase0_s) - self.origin_s

        self.period = 0
        self.phases = None
        self.codes = None
        self.queue = [(0, 0, 0)] * PATH_WORDS
        self.word_errors = 0
        self.errors = 0
        self.checked = 0
        self.last = None

    # ------------------------------------------------------------------
    # Pattern and front end
    # ------------------------------------------------------------------

    def levels(self, index):
        """a_k (+1 or -1) for an array of bit indices."""
        index = np.maximum(np.asarray(index, dtype=np.int64), -1)
        top = int(index.max()) + 2
        if top > self.extended.size:
            count = max(top, 2 * self.extended.size)
            wanted = np.arange(count - 1)
            cycle = self.bits.size - self.repeat
            wrapped = np.where(wanted < self.bits.size, wanted,
                               self.repeat + (wanted - self.bits.size) % cycle)
            self.extended = 2.0 * np.r_[self.bits[0], self.bits[wrapped]] - 1.0
        return self.extended[index + 1]

    def bit(self, index):
        return (self.levels(index) > 0).astype(np.int8)

    def _check_ctle(self, code):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in self.char["ctle"]:
            raise LinkError(f"no CTLE code {code!r} in the characterisation")
        return int(code)

    def _front(self, code):
        if code not in self.fronts:
            key = (id(self.char), code, self.offset_v)
            if key not in FRONTS:
                if len(FRONTS) > 64:
                    FRONTS.clear()
                time, value = pulse(self.char, code)
                start, table = pulse_table(time, value)
                centre, is_open = self._eye_centre(start, table, time[np.argmax(value)])
                FRONTS[key] = (self.char, Front(start, table, centre, is_open))
            self.fronts[code] = FRONTS[key][1]
        return self.fronts[code]

    def _eye_centre(self, start, table, peak_s):
        """Middle of the horizontal opening at the threshold over PRBS7,
        offset included, as the centre of bit 0 from its launch."""
        pattern = prbs.prbs7(EYE_BITS)

        def levels(index):
            return 2.0 * pattern[np.clip(index, 0, pattern.size - 1)] - 1.0

        first = 127
        starts = peak_s - UI / 2 + np.arange(first, EYE_BITS - 8) * UI
        grid = np.arange(starts[0] - UI, starts[-1] + 2 * UI, UI / 32)
        value = self.sampler_level(superpose(start, table, levels, grid))
        try:
            offset = eye.centre(grid, value, starts)
        except ValueError as error:
            if "eye" not in str(error):
                raise
            return float(peak_s), False

        # whole UI: the one whose decisions reproduce the bits
        bits = pattern[first:EYE_BITS - 8]
        best = None
        for shift in (-1, 0, 1):
            instants = starts + offset + shift * UI
            keep = (instants >= grid[0]) & (instants <= grid[-1])
            decided = np.interp(instants[keep], grid, value) > 0
            errors = int(np.count_nonzero(decided != bits[keep]))
            if best is None or errors < best[0]:
                best = (errors, shift)
        return float(starts[0] + offset + best[1] * UI - first * UI), best[0] == 0

    def sampler_level(self, linear):
        return model.limit(linear + self.la_gain * self.offset_v, self.swing_v)

    # ------------------------------------------------------------------
    # Interpolator phases
    # ------------------------------------------------------------------

    def _codes(self, codes):
        if not isinstance(codes, dict):
            raise LinkError("codes must be a dict with pi_d0, pi_e0, pi_d1 and pi_e1")
        checked = {}
        for key in CODE_KEYS:
            if key not in codes:
                raise LinkError(f"codes lack {key}")
            code = codes[key]
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
                raise LinkError(f"{key} must be an integer code 0 to {CODES - 1}, not {code!r}")
            checked[key] = int(code)
        return checked

    def _phases(self, codes):
        """Unwrapped clock delay of each interpolator after moving to codes.

        A code change moves the edge the short way round, as the cell does,
        and the first codes place each interpolator in its own slot after
        pi_d0.
        """
        if self.phases is None:
            phases = {"pi_d0": float(self.delays[codes["pi_d0"]])}
            for key in CODE_KEYS[1:]:
                slot, shift, _ = CLOCKS[key]
                delay = self.delays[codes[key]] + shift
                target = phases["pi_d0"] + slot
                phases[key] = float(delay + PERIOD * round((target - delay) / PERIOD))
            return phases
        phases = {}
        for key in CODE_KEYS:
            move = self.delays[codes[key]] - self.delays[self.codes[key]]
            phases[key] = self.phases[key] + (move + PERIOD / 2) % PERIOD - PERIOD / 2
        return phases

    def _instants(self, phases, periods):
        """Noiseless decision instants (s from bit 0's launch) of the data
        and edge samplers, as two arrays of periods x 4."""
        base = (self.origin_s + self.start_s + self.char["sampler_offset_s"]
                + np.asarray(periods, dtype=float) * PERIOD * (1 + 1e-6 * self.ppm))
        data = np.empty((base.size, 4))
        edge = np.empty((base.size, 4))
        for key, (_, _, samplers) in CLOCKS.items():
            for kind, index, delay in samplers:
                (data if kind == "d" else edge)[:, index] = base + phases[key] + delay
        if self.drift is not None:
            moved = np.asarray(self.drift(base - self.origin_s), dtype=float)
            if moved.shape not in ((), base.shape) or not np.all(np.isfinite(moved)):
                raise LinkError("drift must return a finite delay for every instant")
            data += np.reshape(moved, (-1, 1)) if moved.ndim else moved
            edge += np.reshape(moved, (-1, 1)) if moved.ndim else moved
        return data, edge

    def _jitter(self, count):
        random = self.rng.normal(0.0, 1.0, count) * self.rj_s
        sign = 2.0 * self.rng.integers(0, 2, count) - 1.0
        return random + sign * self.dj_s / 2

    # ------------------------------------------------------------------
    # Interface to the loop
    # ------------------------------------------------------------------

    def word(self, codes):
        """Sample the next 32 UI with codes landing at the bank's period, and
        return the (data, edge) word that reaches the logic now.

        last["landed"] is the first period on the new codes, or None when
        the codes did not change, and last["mixed"] is true when the word
        holds a code change.
        """
        checked = self._codes(codes)
        if "ctle_code" in codes:
            code = self._check_ctle(codes["ctle_code"])
            if code != self.ctle_code:
                self.ctle_code = code
                self.front = self._front(code)

        # codes of the call before hold until the bank's output lands
        periods = self.period + np.arange(WORD_PERIODS)
        before = self.phases
        changed = self.codes is not None and checked != self.codes
        self.phases = self._phases(checked)
        self.codes = checked
        data_t, edge_t = self._instants(self.phases, periods)
        landed = None
        if changed:
            landed = self.landing
            old_data, old_edge = self._instants(before, periods)
            data_t[:landed], edge_t[:landed] = old_data[:landed], old_edge[:landed]

        data_t, edge_t = data_t.ravel(), edge_t.ravel()
        count = data_t.size
        jitter = self._jitter(2 * count)
        sampled = np.r_[data_t, edge_t] + jitter
        front = self.front
        value = self.sampler_level(superpose(front.start_s, front.table, self.levels, sampled))
        decided = (value > 0).astype(np.int64)
        data_bits, edge_bits = decided[:count], decided[count:]

        # errors against the bit whose eye centre is nearest
        meant = np.rint((data_t - front.centre_s) / UI).astype(np.int64)
        errors = int(np.count_nonzero(data_bits != self.bit(meant)))
        self.errors += errors
        self.checked += count
        self.period += WORD_PERIODS
        self.last = {"data_s": data_t, "edge_s": edge_t, "jitter_s": jitter,
                     "data": data_bits, "edge": edge_bits, "meant": meant, "errors": errors,
                     "landed": landed, "mixed": landed is not None and 0 < landed < WORD_PERIODS}

        weights = 1 << np.arange(WORD_BITS, dtype=np.int64)
        self.queue.append((int(np.dot(data_bits, weights)), int(np.dot(edge_bits, weights)), errors))
        data, edge, self.word_errors = self.queue.pop(0)
        return data, edge

    # ------------------------------------------------------------------
    # Phase against eye centre
    # ------------------------------------------------------------------

    def eye_centre_phase(self):
        """Eye centre in the link's sampling frame, in UI from 0 to 1."""
        return float(((self.front.centre_s - self.origin_s) / UI) % 1.0)

    def data_phases(self, codes):
        """Noiseless decision instant less eye centre, in UI from -0.5 to
        0.5, of D0 to D3 in the next period with codes in force."""
        checked = self._codes(codes)
        phases = self._phases(checked)
        data, _ = self._instants(phases, [self.period])
        return ((data[0] - self.front.centre_s) / UI + 0.5) % 1.0 - 0.5

    def data_phase(self, codes):
        """The data phase of the four data samplers farthest from eye centre."""
        phases = self.data_phases(codes)
        return float(phases[np.argmax(np.abs(phases))])

    @property
    def time_ui(self):
        """UI sampled since the origin."""
        return 4 * self.period


# ----------------------------------------------------------------------------
# Loop runs
# ----------------------------------------------------------------------------

PREAMBLE_BITS = 512          # 1010 ahead of the PRBS7 payload of a burst
LOCK_LIMIT_UI = 2000
LOCK_HOLD_UI  = 1024         # judged after lock
LOCK_RUN_UI   = 4096         # a start not locked by then has failed
START_HOLD    = 2            # word clocks that burst_start is held high
PHASE_LIMIT   = 0.15         # UI from eye centre



@dataclass
class Burst:
    locked: bool
    lock_ui: float           # from bit 0 at the samplers, or the run length
    timed_out: bool
    phase_ui: float          # data phase farthest from eye centre after lock
    errors: int              # data errors after lock
    bits: int                # data bits judged after lock
    trace: list              # (UI, c, data phase) a word

    @property
    def good(self):
        return self.locked and self.errors == 0 and abs(self.phase_ui) <= PHASE_LIMIT


def burst_bits(payload=4 * 127):
    """1010 preamble and PRBS7 payload; the payload repeats after it."""
    bits = np.r_[prbs.preamble(PREAMBLE_BITS), prbs.prbs7(payload)]
    return bits, PREAMBLE_BITS


def default_loop():
    from fanburst.loop import Loop
    return Loop


def settle_words(loop_class):
    """Words a search step must wait so that its votes come from words
    sampled wholly on its code: the logic's own latency, the deserialiser
    path and the bank's word."""
    latency = getattr(sys.modules[loop_class.__module__], "LATENCY_WORDS", None)
    if not isinstance(latency, int) or latency < 1:
        raise LinkError(f"{loop_class.__module__} gives no LATENCY_WORDS")
    return latency + PATH_WORDS + BANK_WORDS


def start_words(loop_class):
    """Word clocks from burst_start at the logic's pin to its sequencer."""
    words = getattr(sys.modules[loop_class.__module__], "START_WORDS", None)
    if not isinstance(words, int) or words < 0:
        raise LinkError(f"{loop_class.__module__} gives no START_WORDS")
    return words


def run_burst(link, ctle_code, hold_ui=LOCK_HOLD_UI, run_ui=LOCK_RUN_UI, loop_class=None,
              registers=None, trace=False):
    """One burst through the loop until lock and hold_ui beyond it.

    burst_start crosses START_WORDS synchroniser edges, so it is asserted
    for START_HOLD word clocks, START_WORDS + 1 word clocks before the
    burst's first bit reaches the samplers, and the sequencer starts one
    word clock ahead of it, with the channel's CTLE code in force for the
    whole burst. After lock every word's data phase and data errors are
    judged. Returns a Burst.
    """
    loop_class = loop_class or default_loop()
    fields = {"ctle_table": [ctle_code] * 16, "channel": 0}
    fields.update(registers or {})
    loop = loop_class(fields)
    lead = start_words(loop_class)
    for index in range(lead + 1):
        codes = loop.step(0, 0, int(index < START_HOLD))

    words = int(math.ceil(run_ui / WORD_BITS))
    hold = int(math.ceil(hold_ui / WORD_BITS))
    lock_word, end = None, words
    worst, errors, judged, record = 0.0, 0, 0, []
    for index in range(words):
        if index >= end:
            break
        phase = link.data_phase(codes)
        data, edge = link.word(codes)
        if lock_word is not None:
            if abs(phase) > abs(worst):
                worst = phase
            errors += link.last["errors"]
            judged += WORD_BITS
        if trace:
            record.append((link.time_ui, codes["c"], phase))

        codes = loop.step(data, edge, 0)
        if codes["timed_out"] or codes["cal_failed"]:
            break
        if lock_word is None and codes["locked"]:
            lock_word, end = index, min(words, index + 1 + hold)

    locked = lock_word is not None
    lock_ui = float((lock_word + 1) * WORD_BITS) if locked else float(words * WORD_BITS)
    return Burst(locked, lock_ui, bool(codes["timed_out"]), float(worst), errors, judged, record)


def lock_starts(char, channel, ctle_code, starts, offset_v, seed=1, ppm=100.0, loop_class=None,
                registers=None):
    """Bursts from random start phases over a whole sampler period.

    Half the starts run at +ppm and half at -ppm, and within each half the
    offset takes both signs. Returns the list of Burst results.
    """
    rng = np.random.default_rng(seed)
    phases = rng.uniform(0.0, 4.0, starts)
    bits, repeat = burst_bits()
    results = []
    for index in range(starts):
        sign_ppm = 1.0 if index < starts / 2 else -1.0
        sign_offset = 1.0 if index % 2 == 0 else -1.0
        link = Link(char, channel, ctle_code, bits, seed=seed * 100003 + index, ppm=sign_ppm * ppm,
                    start_phase_ui=float(phases[index]), offset_v=sign_offset * offset_v,
                    repeat=repeat)
        results.append(run_burst(link, ctle_code, loop_class=loop_class, registers=registers))
    return results


def track(char, channel, ctle_code, ppm, drift, offset_v, bits=100_000, seed=7, start_phase_ui=0.37,
          loop_class=None, registers=None):
    """Lock, then track for bits more UI with the drift in force."""
    pattern, repeat = burst_bits()
    link = Link(char, channel, ctle_code, pattern, seed=seed, ppm=ppm, start_phase_ui=start_phase_ui,
                offset_v=offset_v, drift=drift, repeat=repeat)
    return run_burst(link, ctle_code, hold_ui=bits, run_ui=LOCK_RUN_UI + bits,
                     loop_class=loop_class, registers=registers)
