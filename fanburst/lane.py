# ============================================================================
# fanburst/lane.py : lane deck, run length, stream map and power
# ============================================================================
import math
from dataclasses import dataclass

import numpy as np

from fanburst import interpolator, prbs, wave

UI     = 100e-12
PERIOD = 4 * UI
WORD   = 32 * UI

SETTLE_BITS   = 30
PREAMBLE_BITS = 16
PRBS_BITS     = 127
COUNTED_BITS  = PREAMBLE_BITS + PRBS_BITS
WORD_BITS     = 32
LATENCY_BITS  = 24

DRIVER_CM     = 1.75
DRIVER_SWING  = 0.8
DRIVER_EDGE   = 25e-12
PAD_CAP       = 150e-15
CLOCK_EDGE    = 20e-12
CLOCK_SWING   = 0.8

# Cells with latches sit on rails ramped up from zero (vccr, vddr), because
# the operating point of many bistable latches at full supply fails dynamic
# gmin stepping. The others stay on the full supplies, so that the slow
# start-up of bias and of the interpolators' own bias is left to the
# operating point.
RAMP          = 0.5e-9
STARTED       = 2e-9
RAMPED        = {"sampler", "divider", "demux", "c2c", "deser", "wclk"}

# Instances in the full slice (architecture, section 3)
SLICE = {"rx_term": 1, "ctle": 1, "la": 1, "clkrx": 4, "pi": 4, "sampler": 8,
         "divider": 1, "demux": 8, "demux_in": 0, "c2c": 17, "deser": 16,
         "wclk": 1, "bias": 1}

# Estimated wire loads per side. The LA's fan-out wiring brings its load to
# about 250 fF per side with the eight sampler inputs (about 8 fF each).
WIRE = {
    "la_fanout":  180e-15,
    "pi_out":     20e-15,
    "word_clock": 30e-15,
    "logic_pin":  5e-15,
}


class LaneError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Run length
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    bits: int          # bits launched
    first: int         # first counted bit, the start of the preamble
    counted: int       # preamble and PRBS7 bits that are counted
    stop: float        # transient stop time
    arrival: float     # bit 0 at the samplers, from the launch of bit 0

    @property
    def last(self):
        return self.first + self.counted - 1

    def last_arrival(self):
        return self.arrival + self.last * UI


def check_stop(stop, last_arrival, tail=0.0):
    """Refuse a stop time before the last counted bit has reached the
    samplers and, with tail, gone through the stream as well."""
    if not (math.isfinite(stop) and math.isfinite(last_arrival)):
        raise LaneError("stop time or arrival is not finite")
    if stop < last_arrival + tail:
        raise LaneError(f"stop time {stop * 1e9:.3f} ns is before the last counted bit "
                        f"arrives ({last_arrival * 1e9:.3f} ns) plus {tail * 1e9:.3f} ns "
                        f"for the stream")
    return stop


def plan(arrival, settle=SETTLE_BITS, counted=COUNTED_BITS,
         word=WORD_BITS, latency=LATENCY_BITS, bits=None):
    """Run length from the delay of bit 0 to the samplers (channel and path).

    With bits=None the run is just long enough for the last counted bit to
    reach the samplers and leave the deserialiser. A given count is checked
    against the same rule.
    """
    if not arrival > 0:
        raise LaneError("arrival delay must be positive")
    needed = settle + math.ceil(arrival / UI) + counted + word + latency
    bits = needed if bits is None else int(bits)
    result = Plan(bits=bits, first=settle, counted=counted, stop=bits * UI, arrival=arrival)
    check_stop(result.stop, result.last_arrival(), (word + latency) * UI)
    return result


def pattern(run):
    """1010 through settling and preamble, then PRBS7 to the end."""
    head = run.first + PREAMBLE_BITS
    return np.r_[prbs.preamble(head), prbs.prbs7(run.bits - head)].astype(np.int8)


# ----------------------------------------------------------------------------
# Decisions at the data samplers
# ----------------------------------------------------------------------------

def decisions(time, clock, output, delay=250e-12):
    """Bits decided by one sampler: its output polarity a fixed time after
    each rising crossing of its clock pins. Returns (instants, bits)."""
    edges = wave.crossings(time, clock, 0.0, +1)
    edges = edges[edges + delay <= time[-1]]
    if edges.size == 0:
        raise LaneError("sampler clock has no rising crossing")
    return edges, wave.sample(time, output, edges + delay)


def merge(streams):
    """Interleave several samplers' (instants, bits) by time."""
    instants = np.concatenate([item[0] for item in streams])
    bits = np.concatenate([item[1] for item in streams])
    order = np.argsort(instants, kind="stable")
    return instants[order], bits[order]


def align(sent, received, first, counted):
    """Errors of received bits over the counted window.

    received[k] is taken to be sent[k + lag], with the lag that gives the
    lowest error rate over every sent bit from first on, among the lags
    that score at least half as many bits as the best-covered one. Returns
    (errors, bits compared in the counted window, lag).
    """
    received = np.asarray(received)
    index = np.arange(received.size)
    return _score(sent, received, index, first, counted, range(-received.size + 1, len(sent)))


# ----------------------------------------------------------------------------
# Stream map
# ----------------------------------------------------------------------------

def stream_bit(sampler, output, position):
    """Word bit held by demux output p of sampler s at deser position j
    (architecture, section 4)."""
    for name, value, top in (("sampler", sampler, 3), ("output", output, 1),
                             ("position", position, 3)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise LaneError(f"{name} must be an integer 0 to {top}, not {value!r}")
    return 8 * position + 4 * output + sampler


def stream_errors(sent, words, sampler, output, first, counted):
    """Errors of one deserialised stream, bit by bit.

    words holds the four deser outputs (q0..q3) read once a word, in time
    order. Word m, position j is taken to be sent bit base + 32 m +
    stream_bit(sampler, output, j), with the base chosen as in align.
    Returns (errors, bits compared in the counted window, base).
    """
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != 4 or words.shape[0] == 0:
        raise LaneError("stream words must be an array of four bits a word")
    offsets = np.array([stream_bit(sampler, output, position) for position in range(4)])
    index = ((WORD_BITS * np.arange(words.shape[0]))[:, None] + offsets[None, :]).ravel()
    bases = range(-int(index.max()), len(sent))
    return _score(sent, words.ravel(), index, first, counted, bases)


def _score(sent, received, index, first, counted, lags):
    sent = np.asarray(sent)
    received = np.asarray(received)
    for name, bits in (("sent", sent), ("received", received)):
        if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
            raise LaneError(f"{name} bits are missing or not all 0 or 1")
    scores = []
    for lag in lags:
        where = index + lag
        scored = (where >= first) & (where < sent.size)
        count = int(np.count_nonzero(scored))
        if count:
            errors = int(np.count_nonzero(sent[where[scored]] != received[scored]))
            scores.append((errors, count, lag))
    if not scores:
        raise LaneError("received bits do not overlap the sent ones")
    most = max(count for _, count, _ in scores)
    _, _, lag = min((errors / count, -count, lag) for errors, count, lag in scores if count >= 0.5 * most)
    where = index + lag
    window = (where >= first) & (where < first + counted)
    errors = int(np.count_nonzero(sent[where[window]] != received[window]))
    return errors, int(np.count_nonzero(window)), lag


def read_words(time, outputs, word_clock, vdd):
    """Deser outputs read once a word, half a word away from their changes.

    The changes of q0..q3 are folded onto the word clock's rising edges,
    and every word is read at the opposite phase. Returns (instants, words,
    phase of the changes after the word clock edge).
    """
    rising = wave.crossings(time, word_clock, 0.5 * vdd, +1)
    if rising.size < 2:
        raise LaneError("word clock has fewer than two rising edges")
    changes = np.concatenate([wave.crossings(time, value, 0.5 * vdd) for value in outputs])
    changes = changes[changes > rising[0]]
    if changes.size == 0:
        phase = 0.0
    else:
        before = rising[np.searchsorted(rising, changes, side="right") - 1]
        angle = 2 * np.pi * (changes - before) / WORD
        phase = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * WORD / (2 * np.pi)
    instants = rising + (phase + WORD / 2) % WORD
    instants = instants[instants < time[-1]]
    words = np.stack([wave.sample(time, value, instants, 0.5 * vdd) for value in outputs], axis=1)
    return instants, words, phase


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def extra_instances(lane_counts):
    """Instances the full slice has and the lane lacks, and the demux_in
    loads that the lane has and the slice does not (negative)."""
    extra = {}
    for cell, count in SLICE.items():
        difference = count - lane_counts.get(cell, 0)
        if difference:
            extra[cell] = difference
    return extra


def power_sum(lane_mw, instance_mw, extra):
    """Lane supply power plus the missing instances at their own power.

    instance_mw holds one instance's power for every cell in extra. Returns
    (total, parts) with the parts in mW.
    """
    if not math.isfinite(lane_mw) or lane_mw <= 0:
        raise LaneError(f"lane power {lane_mw!r} is not a positive number")
    parts = {"lane": float(lane_mw)}
    for cell, count in extra.items():
        if cell not in instance_mw:
            raise LaneError(f"no power figure for {cell}")
        value = instance_mw[cell]
        if not math.isfinite(value) or value < 0:
            raise LaneError(f"power of {cell} is {value!r}")
        parts[cell] = count * float(value)
    return sum(parts.values()), parts


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def pwl(times, values):
    pairs = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, values))
    return f"PWL({pairs})"


def nrz_points(bits, level_high, level_low, edge=DRIVER_EDGE, start=0.0):
    """PWL corners of an NRZ pattern whose bit i starts at start + i UI."""
    levels = np.where(np.asarray(bits) > 0, level_high, level_low)
    times, values = [0.0], [levels[0]]
    for index in range(1, levels.size):
        if levels[index] != levels[index - 1]:
            begin = start + index * UI
            times += [begin, begin + edge]
            values += [levels[index - 1], levels[index]]
    return times, values


def driver(bits, plus="drvp", minus="drvn"):
    """Far-end driver: 800 mVppd open circuit behind 50 ohm, 150 fF pad."""
    lines = [f"Vdrv_cm drv_cm 0 {DRIVER_CM}"]
    for side, sign in ((plus, 1), (minus, -1)):
        times, values = nrz_points(bits, sign * DRIVER_SWING / 4, -sign * DRIVER_SWING / 4)
        lines += [f"Vs_{side} {side}_s drv_cm {pwl(times, values)}",
                  f"Rs_{side} {side}_s {side} 50",
                  f"Cs_{side} {side} 0 {PAD_CAP:.4g}"]
    return lines


def clock_phase(name, degrees, rail="vcc", period=PERIOD):
    """One bench phase pair at degrees, through 50 ohm per side.

    The levels hang from rail at a common mode 0.4 V below it. The plus
    side's rising edge starts at degrees / 360 of a period, so its crossing
    sits half an edge later.
    """
    delay = degrees / 360.0 * period
    high = -0.4 + CLOCK_SWING / 2
    low = -0.4 - CLOCK_SWING / 2
    width = period / 2 - CLOCK_EDGE
    timing = f"{delay:.6g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} {width:.6g} {period:.6g}"
    return [f"V{name}p {name}p_s {rail} PULSE({low:g} {high:g} {timing})",
            f"V{name}n {name}n_s {rail} PULSE({high:g} {low:g} {timing})",
            f"R{name}p {name}p_s {name}p 50",
            f"R{name}n {name}n_s {name}n 50"]


def code_pins(prefix, code):
    """DC levels on a PI's code pins; returns (source lines, pin nets)."""
    levels = interpolator.switches(code).bits
    order = ["s0", "s1", "w0", "w1", "w2", "w3", "w4"]
    lines = [f"V{prefix}_{pin} {prefix}_{pin} 0 {{vdd*{levels[pin]}}}" for pin in order]
    return lines, " ".join(f"{prefix}_{pin}" for pin in order)


def ctle_pins(prefix, code):
    if not 0 <= code < 8:
        raise LaneError(f"CTLE code must be 0 to 7, not {code!r}")
    lines = [f"V{prefix}_c{bit} {prefix}_c{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(3)]
    return lines, " ".join(f"{prefix}_c{bit}" for bit in range(3))


def cap(name, node, value):
    """Estimated wire or pin load as the kit's parasitic capacitor."""
    return f"Xw_{name} {node} 0 cparasitic c={value:.4g}"


# ----------------------------------------------------------------------------
# Lane deck
# ----------------------------------------------------------------------------

PI_TABLE = [
    # name    I       Q        step  data   plus  minus  divider
    ("pi_d0", "ck0",  "ck90",  0,    True,  "d0", "d2",  False),
    ("pi_e0", "ck45", "ck135", 0,    False, "e0", "e2",  True),
    ("pi_d1", "ck0",  "ck90",  32,   True,  "d1", "d3",  False),
    ("pi_e1", "ck45", "ck135", 32,   False, "e1", "e3",  False),
]

SAMPLERS = ["d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"]
STREAM_SAMPLER = "d2"
STREAM_OUTPUT = 0


def supplies():
    """Full supplies, and the ramped rails vccr and vddr."""
    return ["Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", "Iref iref 0 100u",
            f"Vramp_vcc vcc vccr PWL(0 {{vcc}} {RAMP:g} 0)",
            f"Vramp_vdd vdd vddr PWL(0 {{vdd}} {RAMP:g} 0)"]


def rail(cell, supply):
    """Supply net of a cell: the ramped one for cells with latches."""
    return supply + "r" if cell in RAMPED else supply


class Deck:
    """Lines of the lane deck, with a supply ammeter and a bias output for
    every instance."""

    def __init__(self):
        self.lines = []
        self.instances = []
        self.bias_used = 0

    def add(self, *lines):
        self.lines += lines

    def ibias(self):
        if self.bias_used >= 32:
            raise LaneError("the bias cell has 32 outputs")
        self.bias_used += 1
        return f"ib{self.bias_used - 1}"

    def cell(self, name, cell, pins, vcc=True, vdd=False, ibias=True):
        supplies = []
        if ibias:
            supplies.append(self.ibias())
        if vcc:
            supplies.append(f"vcc_{name}")
            self.add(f"Vi_{name}_vcc {rail(cell, 'vcc')} vcc_{name} 0")
        if vdd:
            supplies.append(f"vdd_{name}")
            self.add(f"Vi_{name}_vdd {rail(cell, 'vdd')} vdd_{name} 0")
        self.instances.append((name, cell, vcc, vdd))
        self.add(f"X{name} {pins} {' '.join(supplies)} 0 {cell}")

    def counts(self):
        counts = {}
        for _, cell, _, _ in self.instances:
            counts[cell] = counts.get(cell, 0) + 1
        return counts

    def text(self):
        return "\n".join(self.lines)


def lane(bits, ctle_code, code, loads, channel="channel_long", data_offset=0):
    """The lane as a Deck, without its analysis.

    The data interpolators take code + data_offset (f) and the edge ones
    code, and pi_d1 and pi_e1 a quadrant more. loads holds the stand-in
    pin capacitances (farads per pin) of the cells that the lane does not
    instantiate: demux_clock, c2c_input, deser_clock, deser_word_clock and
    divider_clock.
    """
    for key in ("demux_clock", "c2c_input", "deser_clock", "deser_word_clock", "divider_clock"):
        if key not in loads or not loads[key] >= 0:
            raise LaneError(f"stand-in load {key} is missing")
    deck = Deck()

    # supplies and reference
    deck.add(*supplies())

    # far end and channel
    deck.add(*driver(bits))
    deck.add(f"Xchannel drvp drvn padp padn {channel}")

    # front end
    deck.cell("term", "rx_term", "padp padn vcm", ibias=False)
    lines, pins = ctle_pins("ctle", ctle_code)
    deck.add(*lines)
    deck.cell("ctle", "ctle", f"padp padn ctle_outp ctle_outn {pins}", vdd=True)
    deck.cell("la", "la", "ctle_outp ctle_outn datap datan")
    deck.add(cap("la_p", "datap", WIRE["la_fanout"]), cap("la_n", "datan", WIRE["la_fanout"]))

    # bench phases and clock receivers
    for degrees in (0, 45, 90, 135):
        deck.add(*clock_phase(f"ph{degrees}", degrees))
        deck.cell(f"clkrx{degrees}", "clkrx", f"ph{degrees}p ph{degrees}n ck{degrees}p ck{degrees}n")

    # interpolators and samplers
    for name, inphase, quadrature, step, data, plus, minus, divides in PI_TABLE:
        lines, pins = code_pins(name, (code + step + (data_offset if data else 0)) % 128)
        deck.add(*lines)
        deck.cell(name, "pi", f"{inphase}p {inphase}n {quadrature}p {quadrature}n "
                              f"{name}p {name}n {pins}", vdd=True)
        deck.add(cap(f"{name}_p", f"{name}p", WIRE["pi_out"]), cap(f"{name}_n", f"{name}n", WIRE["pi_out"]))
        deck.cell(plus, "sampler", f"datap datan {name}p {name}n {plus}_qp {plus}_qn")
        deck.cell(minus, "sampler", f"datap datan {name}n {name}p {minus}_qp {minus}_qn")
        if not divides:
            # dummy divider clock inputs, ca on the minus output and cb on the plus
            for node in (f"{name}p", f"{name}n"):
                deck.add(cap(f"{node}_dummy", node, 2 * loads["divider_clock"]))

    # divider
    deck.cell("divider", "divider", "pi_e0n pi_e0p pi_e0p pi_e0n "
                                    "div_oap div_oan div_obp div_obn div_ocp div_ocn")
    for index in range(4):
        for node in ("div_obp", "div_obn"):
            deck.add(cap(f"{node}_{index}", node, loads["demux_clock"]))
    for index in range(3):
        for node in ("div_ocp", "div_ocn"):
            deck.add(cap(f"{node}_{index}", node, loads["demux_clock"]))

    # full stream on D2, demux input loads on the others
    deck.cell("demux", "demux", f"{STREAM_SAMPLER}_qp {STREAM_SAMPLER}_qn div_ocp div_ocn "
                                "dm_q0p dm_q0n dm_q1p dm_q1n")
    other = 1 - STREAM_OUTPUT
    for node in (f"dm_q{other}p", f"dm_q{other}n"):
        deck.add(cap(f"{node}_c2c", node, loads["c2c_input"]))
    for name in SAMPLERS:
        if name != STREAM_SAMPLER:
            deck.cell(f"din_{name}", "demux_in", f"{name}_qp {name}_qn")
    deck.cell("c2c_data", "c2c", f"dm_q{STREAM_OUTPUT}p dm_q{STREAM_OUTPUT}n stream", vdd=True)
    deck.cell("c2c_clock", "c2c", "div_oap div_oan bitclk", vdd=True)
    deck.cell("wclk", "wclk", "bitclk wordclk", vcc=False, vdd=True, ibias=False)
    deck.cell("deser", "deser", "stream bitclk wordclk q0 q1 q2 q3", vcc=False, vdd=True, ibias=False)
    deck.add(cap("bitclk", "bitclk", 15 * loads["deser_clock"] + WIRE["word_clock"]),
             cap("wordclk", "wordclk", 15 * loads["deser_word_clock"] + WIRE["word_clock"]))
    for index in range(4):
        deck.add(cap(f"q{index}", f"q{index}", WIRE["logic_pin"]))

    # bias, with the spare outputs loaded
    spare = []
    while deck.bias_used < 32:
        node = deck.ibias()
        spare.append(f"Rspare_{node} {node} 0 10k")
    deck.instances.append(("bias", "bias", True, False))
    deck.add("Vi_bias_vcc vcc vcc_bias 0",
             "Xbias iref vcm " + " ".join(f"ib{index}" for index in range(32)) + " vcc_bias 0 bias",
             *spare)
    return deck
