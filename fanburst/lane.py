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
CLOCK_RISE    = 300e-12

# Every cell with VCC sits on the one VCC, because a CML cell powered after
# its driver has its base-collector junctions forward-biased. The transient
# starts from the operating point at VCC_START of VCC, where the latches'
# tails are starved and the solution is unique, and VCC then ramps to full
# value. From zero the bias mirror would take over 100 ns to turn on. The
# far-end driver stays at its own common mode, since a step there reaches
# the pads a channel delay later, in the counted bits. The CMOS cells with
# latches (deser, wclk and the converters' output stages) sit on vddr,
# which ramps from zero, since their operating point fails dynamic gmin
# stepping. The bias cell alone starts at full VCC (see supplies).
# Measurements begin at STARTED.
RAMP          = 0.5e-9
VCC_START     = 0.6
STARTED       = 2e-9
RAMPED        = {"c2c", "deser", "deser_in", "wclk"}

# Instances in the full slice (architecture, section 3)
SLICE = {"rx_term": 1, "ctle": 1, "la": 1, "clkrx": 4, "pi": 4, "sampler": 8,
         "divider": 1, "divider_in": 3, "demux": 8, "demux_in": 0, "demux_clock_in": 0,
         "c2c": 17, "deser": 16, "deser_in": 0, "wclk": 1, "bias": 1}

# Cells with a tail reference, each taking one bias output, and the lane
# loads that take the output of the cell they stand in for
TAIL_CELLS   = ("ctle", "la", "clkrx", "pi", "sampler", "divider", "demux", "c2c")
SERVES       = {"demux_in": "demux"}
BIAS_OUTPUTS = sum(SLICE[cell] for cell in TAIL_CELLS)

# Reference diode at the ibias pin of each of those cells. A bias output
# whose cell a deck does not carry ends in that cell's diode. The unit tests
# hold these to the cells.
BIAS_INPUTS = {
    "ctle":    "sg13_hv_nmos w=1u l=0.5u ng=1",
    "la":      "sg13_hv_nmos w=1u l=0.5u ng=1",
    "clkrx":   "sg13_hv_nmos w=1u l=0.5u ng=1",
    "pi":      "sg13_lv_nmos w=2u l=1u ng=1",
    "sampler": "sg13_lv_nmos w=1u l=1u ng=1",
    "divider": "sg13_lv_nmos w=2u l=1u ng=1",
    "demux":   "sg13_lv_nmos w=2u l=1u ng=1",
    "c2c":     "sg13_lv_nmos w=1u l=0.5u ng=1",
}

# Estimated wire loads per side. The LA's fan-out wiring brings its load to
# about 250 fF per side with the eight sampler inputs (about 8 fF each).
WIRE = {
    "la_fanout":  180e-15,
    "pi_out":     20e-15,
    "word_clock": 30e-15,
    "logic_pin":  5e-15,
}

# The four code retiming banks hang on the word clock. The lane holds its
# codes, so it carries their clock inputs only, each the gates of the
# bank's first inverter (1.5 um nMOS and 3 um pMOS). The deser bench carries
# the banks whole and measures 8.6 to 9.4 fF a pin with the Miller charge,
# so 10 fF errs on the heavy side.
RETIME_CLOCK_PIN = 10e-15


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


def swing_fractions(time, output, instants, delay=250e-12, nominal=None):
    """Differential output of a sampler where it is read, a fixed time
    after each of its clock crossings, as a fraction of nominal (by
    default SAMPLER_SWING)."""
    nominal = SAMPLER_SWING if nominal is None else nominal
    if isinstance(nominal, bool) or not isinstance(nominal, (int, float)) or not nominal > 0 \
            or not math.isfinite(nominal):
        raise LaneError(f"nominal swing {nominal!r} is not a positive number")
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise LaneError("no decisions to read the swing at")
    time = np.asarray(time, dtype=float)
    reads = instants + delay
    if time.ndim != 1 or time.size < 2 or reads.min() < time[0] or reads.max() > time[-1]:
        raise LaneError("a sampler is read outside its waveform")
    try:
        levels = wave.levels_at(time, output, reads)
    except ValueError as error:
        raise LaneError(f"sampler output: {error}") from error
    return np.abs(levels) / nominal


def smallest_swing(fractions):
    """Sampler and value of the smallest swing fraction over every
    sampler's counted decisions."""
    if not fractions:
        raise LaneError("no sampler swing to compare")
    lowest = {}
    for name, values in fractions.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise LaneError(f"sampler {name} has no counted swing")
        lowest[name] = float(values.min())
    name = min(lowest, key=lowest.get)
    return name, lowest[name]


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


def demux_outputs(instants, clock, time, capture=250e-12):
    """Demux output that carries each decision of its sampler.

    The q0 path's first latch is open while the demux clock is high, so it
    captures on the clock's falling crossing, and the q1 path on the
    rising one. Both are designed to capture the sampler's output near the
    middle of its bit, which lies capture after the decision's clock edge.
    A decision therefore goes to the output whose edge falls within half a
    sampler period of that point. Returns an array of 0 and 1.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0:
        raise LaneError("no decisions to place on the demux outputs")
    falls = wave.crossings(time, clock, 0.0, -1)
    rises = wave.crossings(time, clock, 0.0, +1)
    outputs = np.empty(instants.size, dtype=int)
    for index, instant in enumerate(instants):
        low, high = instant + capture - PERIOD / 2, instant + capture + PERIOD / 2
        fell = np.count_nonzero((falls >= low) & (falls < high))
        rose = np.count_nonzero((rises >= low) & (rises < high))
        if (fell, rose) not in ((1, 0), (0, 1)):
            raise LaneError(f"the demux clock has {fell} falling and {rose} rising edges "
                            f"after the decision at {instant * 1e9:.3f} ns")
        outputs[index] = 0 if fell else 1
    if np.any(outputs[1:] == outputs[:-1]):
        raise LaneError("the demux outputs do not alternate from decision to decision")
    return outputs


def stream_errors(sent, carried, words, first, counted):
    """Errors of one deserialised stream against the bits its output carries.

    carried holds, in time order, the sent bit at each decision that the
    stream's sampler passed to this demux output, as the stream map places
    it (the designed bit at the sampler's own decision instants and the
    output its demux clock gives). Word m, position j is taken to hold
    carried[k + 4 m + j]. Only the latency k is free. It is the one with
    the lowest error rate over every carried bit from first on, among
    those that score at least half as many bits as the best-covered one,
    so a wrong sampler, a wrong output or a slipped bit counts errors.
    Returns (errors, bits compared in the counted window, k).
    """
    sent = np.asarray(sent)
    carried = np.asarray(carried)
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != 4 or words.shape[0] == 0:
        raise LaneError("stream words must be an array of four bits a word")
    if carried.ndim != 1 or carried.size == 0 or not np.issubdtype(carried.dtype, np.integer):
        raise LaneError("the carried bit indices are missing")
    if np.any(carried < 0) or np.any(carried >= sent.size):
        raise LaneError("a carried bit lies outside the bits sent")
    index = ((4 * np.arange(words.shape[0]))[:, None] + np.arange(4)[None, :]).ravel()
    received = words.ravel()
    for name, bits in (("sent", sent), ("received", received)):
        if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
            raise LaneError(f"{name} bits are missing or not all 0 or 1")

    scores = []
    for lag in range(-int(index.max()), carried.size):
        where = index + lag
        inside = (where >= 0) & (where < carried.size)
        bit = np.where(inside, carried[np.clip(where, 0, carried.size - 1)], -1)
        scored = inside & (bit >= first)
        count = int(np.count_nonzero(scored))
        if count:
            errors = int(np.count_nonzero(sent[bit[scored]] != received[scored]))
            scores.append((errors, count, lag))
    if not scores:
        raise LaneError("the stream words do not overlap the carried bits")
    most = max(count for _, count, _ in scores)
    _, _, lag = min((errors / count, -count, lag) for errors, count, lag in scores if count >= 0.5 * most)
    where = index + lag
    inside = (where >= 0) & (where < carried.size)
    bit = np.where(inside, carried[np.clip(where, 0, carried.size - 1)], -1)
    window = inside & (bit >= first) & (bit < first + counted)
    errors = int(np.count_nonzero(sent[bit[window]] != received[window]))
    return errors, int(np.count_nonzero(window)), lag


# ----------------------------------------------------------------------------
# Capture timing
# ----------------------------------------------------------------------------

def margins(edges, changes):
    """Setup and hold of a signal to the capturing edges, in s.

    Setup is the least time from a change to the edge after it, hold the
    least time from an edge to the change after it. Edges without a change
    on both sides are left out.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    changes = np.sort(np.asarray(changes, dtype=float))
    if edges.size == 0 or changes.size == 0 or not (np.all(np.isfinite(edges))
                                                    and np.all(np.isfinite(changes))):
        raise LaneError("capture margins need edges and changes")
    after = np.searchsorted(changes, edges, side="right")
    keep = (after > 0) & (after < changes.size)
    if not np.any(keep):
        raise LaneError("no capture edge lies between two changes")
    setup = edges[keep] - changes[after[keep] - 1]
    hold = changes[after[keep]] - edges[keep]
    return float(setup.min()), float(hold.min())


def read_words(time, outputs, word_clock, vdd, start=0.0):
    """Deser outputs as the logic captures them, on the word clock's
    rising crossings at the deser pins after start.

    Returns (edges, words, setup, hold), with the setup and hold of q0..q3
    together to those edges.
    """
    edges = wave.crossings(time, word_clock, 0.5 * vdd, +1)
    edges = edges[edges > start]
    if edges.size < 2:
        raise LaneError("word clock has fewer than two rising edges")
    words = np.stack([wave.sample(time, value, edges, 0.5 * vdd) for value in outputs], axis=1)
    changes = np.concatenate([wave.crossings(time, value, 0.5 * vdd) for value in outputs])
    changes = changes[changes > start]
    setup, hold = margins(edges, changes)
    return edges, words, setup, hold


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def cell_power(instances, currents, vcc, vdd, data_converters, copies=None):
    """mW of one instance of each cell in the lane.

    instances holds (name, cell, has_vcc, has_vdd), and currents the mean
    supply current of every instance by name and supply, signed as the
    ammeters read them (into the cell). copies gives the cells that an
    instance holds in parallel, one where it is missing. A cell's figure
    is the mean over its cells, except c2c, whose instances missing from
    the lane all convert data, so it is the mean of the data converters
    named.
    """
    copies = copies or {}
    if not (vcc > 0 and vdd > 0):
        raise LaneError("supplies must be positive")
    power = {}
    for name, cell, has_vcc, has_vdd in instances:
        total = 0.0
        for supply, present, volts in (("vcc", has_vcc, vcc), ("vdd", has_vdd, vdd)):
            if present:
                key = f"i_{name}_{supply}"
                if key not in currents or not math.isfinite(currents[key]):
                    raise LaneError(f"no supply current {key}")
                total += volts * currents[key]
        power[name] = 1e3 * total
    by_cell = {}
    for name, cell, _, _ in instances:
        count = copies.get(name, 1)
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LaneError(f"{name} holds {count!r} cells")
        totals = by_cell.setdefault(cell, [0.0, 0])
        totals[0] += power[name]
        totals[1] += count
    each = {cell: total / count for cell, (total, count) in by_cell.items()}
    if "c2c" in each:
        missing = [name for name in data_converters if name not in power]
        if missing or not data_converters:
            raise LaneError(f"no data converter in the lane: {', '.join(missing)}")
        each["c2c"] = float(np.mean([power[name] for name in data_converters]))
    return each


def extra_instances(lane_counts):
    """Instances the full slice has and the lane lacks, and the stand-in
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


def pwl_expression(times, values):
    """The same corners as a B source's pwl() of time, which sets no
    breakpoints. A PWL source restarts the time step at every corner.

    Past its last point pwl() carries on at the last segment's slope, so
    a flat point a second later holds the last level.
    """
    times, values = [*times, times[-1] + 1.0], [*values, values[-1]]
    pairs = ", ".join(f"{t:.6g}, {v:.6g}" for t, v in zip(times, values))
    return f"V = pwl(time, {pairs})"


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
        lines += [f"Bs_{side} {side}_s drv_cm {pwl_expression(times, values)}",
                  f"Rs_{side} {side}_s {side} 50",
                  f"Cs_{side} {side} 0 {PAD_CAP:.4g}"]
    return lines


def clock_envelope():
    # Both sides of every bench phase start at the common mode, so the
    # operating point splits each pair's current evenly, as the frozen
    # thermal state assumes.
    centre = CLOCK_RISE / 2
    return f"0.5*(1+tanh((time-{centre:.6e})/{CLOCK_RISE / 6:.6e}))"


def clock_phase(name, degrees, rail="vcc", period=PERIOD):
    """One bench phase pair at degrees, through 50 ohm per side.

    The levels hang from rail at a common mode 0.4 V below it. The plus
    side's rising edge starts at degrees / 360 of a period and crosses half
    an edge later, with a 10-90 time of CLOCK_EDGE, once the swing has
    grown from zero over the first CLOCK_RISE. The edges are a tanh of a
    sine rather than PULSE corners, because each corner is a breakpoint
    that restarts the time step.
    """
    crossing = degrees / 360.0 * period + CLOCK_EDGE / 2
    omega = 2 * np.pi / period
    sharpness = 2 * np.arctanh(0.8) / (omega * CLOCK_EDGE)
    shape = (f"tanh({sharpness:.6f}*sin({omega:.8e}*(time-{crossing:.6e})))"
             f"/tanh({sharpness:.6f})*{clock_envelope()}")
    return [f"B{name}p {name}p_s {rail} V = -0.4 + {CLOCK_SWING / 2:g}*{shape}",
            f"B{name}n {name}n_s {rail} V = -0.4 - {CLOCK_SWING / 2:g}*{shape}",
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


def bias_input(name, node, cell):
    """Stand-in for the ibias pin of cell on node: the cell's reference diode."""
    if cell not in BIAS_INPUTS:
        raise LaneError(f"no reference diode known for {cell}")
    return f"Xb_{name} {node} {node} 0 0 {BIAS_INPUTS[cell]}"


# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

def supplies(ramped=True):
    """VCC, VDD, the bias reference and vddr.

    In a transient VCC ramps up from VCC_START and vddr from zero, while
    vccb, the bias cell's supply, stands at full VCC throughout. For an
    operating point or AC run they all stand at full value. vccr is kept
    as a name for VCC.
    """
    # The bias cell starts from its operating point at full VCC, as after a
    # chip's ramp of microseconds. Its mirror gate line recovers only
    # through the reference diode, over tens of nanoseconds. Ramped with the
    # cells in 0.5 ns, it lagged VCC by 25 mV, and every output still ran
    # 5% high 60 ns later. vccb is VCC plus a step that falls to zero over
    # the ramp, so the bias current still flows through Vcc.
    if ramped:
        return [f"Vcc vcc 0 PWL(0 {{vcc*{VCC_START:g}}} {RAMP:g} {{vcc}})", "Vccr vccr vcc 0",
                f"Vramp_vccb vccb vcc PWL(0 {{vcc*{1 - VCC_START:g}}} {RAMP:g} 0)",
                "Vdd vdd 0 {vdd}", "Iref iref 0 100u",
                f"Vramp_vdd vdd vddr PWL(0 {{vdd}} {RAMP:g} 0)"]
    return ["Vcc vcc 0 {vcc}", "Vccr vccr vcc 0", "Vramp_vccb vccb vcc 0",
            "Vdd vdd 0 {vdd}", "Iref iref 0 100u", "Vramp_vdd vdd vddr 0"]


def rail(cell, supply):
    """Supply net of a cell: vddr for the CMOS cells with latches."""
    return "vddr" if supply == "vdd" and cell in RAMPED else supply


# ----------------------------------------------------------------------------
# Input stages
# ----------------------------------------------------------------------------

# Devices of the deser cell kept in its input stage: the local clock buffer,
# and the pass gate and inverter that d and wck each meet first. Fifteen of
# these stand in for the deser cells that the lane does not carry, since
# fifteen whole cells would more than double the transient's devices. Each
# group must match at least one device, and each pin must reach one.
DESER_INPUT = (("XRck", "XMck", "XCck"), ("XMsh0a", "XMsh0b"), ("XMwaa", "XMwab"))
DESER_PINS  = ("d", "ck", "wck")


def input_stage(netlist, cell, name, groups, pins=(), copies=1):
    """Subcircuit name holding the devices of cell whose names begin with
    a prefix of one of groups, on the cell's own ports, or all of them
    when groups is None, with copies of each in parallel.

    It is cut from the cell's text at run time, so it follows the cell. A
    group that matches no device, or a pin of pins that no kept device
    touches, raises.
    """
    lines = netlist.splitlines()
    heads = [index for index, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(heads) != 1:
        raise LaneError(f"the netlist holds {len(heads)} subcircuits {cell}")
    head = heads[0]
    header = [lines[head]]
    index = head + 1
    while index < len(lines) and lines[index].startswith("+"):
        header.append(lines[index])
        index += 1
    body = []
    while index < len(lines) and not lines[index].lower().startswith(".ends"):
        body.append(lines[index])
        index += 1
    if index == len(lines):
        raise LaneError(f"subcircuit {cell} has no .ends")

    devices = [line for line in body if line.split() and line.split()[0][0].isalpha()]
    kept = [] if groups is not None else devices
    for group in groups or ():
        found = [line for line in devices
                 if any(line.split()[0].lower().startswith(prefix.lower()) for prefix in group)]
        if not found:
            raise LaneError(f"{cell} has no device {' or '.join(prefix + '*' for prefix in group)}")
        kept += [line for line in found if line not in kept]
    for pin in pins:
        if not any(pin in line.split()[1:] for line in kept):
            raise LaneError(f"no device of the {cell} input stage touches its pin {pin}")
    ports = " ".join(" ".join(header).replace("+", " ").split()[2:])
    kept = [parallel(line, copies) for line in kept] if copies != 1 else kept
    return "\n".join([f".subckt {name} {ports}", *kept, f".ends {name}"])


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parallel(line, copies):
    """A device line as copies of the device in parallel.

    MOS devices take a multiplier. The kit's cparasitic ignores one passed
    down from an instance, so its value is scaled instead. Any other
    device raises.
    """
    if isinstance(copies, bool) or not isinstance(copies, int) or copies < 1:
        raise LaneError(f"copies must be a whole number from 1, not {copies!r}")
    tokens = line.split()
    if any(model in tokens for model in MOS_MODELS):
        if any(token.lower().startswith("m=") for token in tokens):
            raise LaneError(f"device already has a multiplier: {line}")
        return f"{line} m={copies}"
    if "cparasitic" in tokens:
        values = [token for token in tokens if token.lower().startswith("c=")]
        if len(values) != 1:
            raise LaneError(f"cparasitic without one value: {line}")
        text = values[0][2:]
        unit = SCALE.get(text[-1].lower(), 1.0) if text[-1].isalpha() else 1.0
        farads = float(text[:-1] if text[-1].isalpha() else text) * unit
        return " ".join(f"c={farads * copies:.6g}" if token == values[0] else token for token in tokens)
    raise LaneError(f"no way to put copies of this device in parallel: {line}")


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

SAMPLERS       = ["d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"]
GROUP_A        = ["d0", "e0", "d1", "e1"]
STREAM_SAMPLER = "d2"
STREAM_OUTPUT  = 0
DESER_CELLS    = 16
DESER_IDLE     = DESER_CELLS - 1

# Nominal sampler output swing, single-ended and so also the differential
# level of a settled decision: the slave latch's 255 ohm loads at its
# 1.03 mA tail (cells/sampler.sp)
SAMPLER_SWING  = 0.265


def data_clock(sampler):
    """Interpolator of data sampler Ds and whether Ds sits on its minus
    output. Returns (name, minus)."""
    name = f"d{sampler}" if not isinstance(sampler, bool) else None
    for pi, *_, data, plus, minus, _ in PI_TABLE:
        if data and name in (plus, minus):
            return pi, name == minus
    raise LaneError(f"no data sampler {sampler!r}")


def pi_codes(code, data_offset=0):
    """Codes of the four interpolators for loop code c and data offset f."""
    return {name: (code + step + (data_offset if data else 0)) % 128
            for name, _, _, step, data, _, _, _ in PI_TABLE}


class Deck:
    """Lines of the lane deck, with a supply ammeter for every instance and
    a bias output for every tail reference."""

    def __init__(self):
        self.lines = []
        self.instances = []
        self.copies = {}
        self.bias_used = 0
        self.served = {}

    def add(self, *lines):
        self.lines += lines

    def ibias(self):
        if self.bias_used >= BIAS_OUTPUTS:
            raise LaneError(f"the bias cell has {BIAS_OUTPUTS} outputs")
        self.bias_used += 1
        return f"ib{self.bias_used - 1}"

    def cell(self, name, cell, pins, vcc=True, vdd=False, ibias=True, subckt=None, copies=1):
        """Add an instance and return its ibias net. ibias is True for a bias
        output of its own, False for none, or the net to share."""
        supplies = []
        net = None
        if ibias is True:
            net = self.ibias()
            tail = SERVES.get(cell, cell)
            self.served[tail] = self.served.get(tail, 0) + copies
        elif ibias:
            net = ibias
        if net:
            supplies.append(net)
        if vcc:
            supplies.append(f"vcc_{name}")
            self.add(f"Vi_{name}_vcc {rail(cell, 'vcc')} vcc_{name} 0")
        if vdd:
            supplies.append(f"vdd_{name}")
            self.add(f"Vi_{name}_vdd {rail(cell, 'vdd')} vdd_{name} 0")
        self.instances.append((name, cell, vcc, vdd))
        self.copies[name] = copies
        self.add(f"X{name} {pins} {' '.join(supplies)} 0 {subckt or cell}")
        return net

    def end_bias(self):
        """End the bias outputs of the tails that the deck does not carry in
        their cells' diodes, so every output serves one tail of the slice."""
        for cell in TAIL_CELLS:
            missing = SLICE[cell] - self.served.get(cell, 0)
            if missing < 0:
                raise LaneError(f"the deck carries more {cell} tails than the slice")
            for _ in range(missing):
                node = self.ibias()
                self.add(bias_input(node, node, cell))
        if self.bias_used != BIAS_OUTPUTS:
            raise LaneError(f"{self.bias_used} of {BIAS_OUTPUTS} bias outputs are used")

    def counts(self):
        counts = {}
        for name, cell, _, _ in self.instances:
            counts[cell] = counts.get(cell, 0) + self.copies.get(name, 1)
        return counts

    def text(self):
        return "\n".join(self.lines)


def lane(bits, ctle_code, codes, loads, deser_input, channel="channel_long"):
    """The lane as a Deck, without its analysis.

    codes holds the four interpolator codes by name (see pi_codes). loads
    holds the stand-in pin capacitance (farads per pin) of the converter
    inputs on the stream demux's output that carries no stream (c2c_input).
    deser_input holds the deser's input stage as deser_in_idle, from
    input_stage with DESER_IDLE copies, which stands in for the deser cells
    the lane does not carry in full.
    """
    for key in ("c2c_input",):
        if key not in loads or not loads[key] >= 0:
            raise LaneError(f"stand-in load {key} is missing")
    if sorted(codes) != sorted(name for name, *_ in PI_TABLE):
        raise LaneError(f"codes must name the four interpolators, not {sorted(codes)}")
    if ".subckt deser_in_idle " not in deser_input:
        raise LaneError("the deser input stage is missing")
    deck = Deck()

    # supplies and reference
    deck.add(*supplies(), deser_input)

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
    for name, inphase, quadrature, _, _, plus, minus, divides in PI_TABLE:
        code = codes[name]
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 128:
            raise LaneError(f"{name} code must be 0 to 127, not {code!r}")
        lines, pins = code_pins(name, int(code))
        deck.add(*lines)
        reference = deck.cell(name, "pi", f"{inphase}p {inphase}n {quadrature}p {quadrature}n "
                                          f"{name}p {name}n {pins}", vdd=True)
        deck.add(cap(f"{name}_p", f"{name}p", WIRE["pi_out"]), cap(f"{name}_n", f"{name}n", WIRE["pi_out"]))
        deck.cell(plus, "sampler", f"datap datan {name}p {name}n {plus}_qp {plus}_qn")
        deck.cell(minus, "sampler", f"datap datan {name}n {name}p {minus}_qp {minus}_qn")
        if not divides:
            # dummy divider clock inputs, ca on the minus output and cb on the plus
            deck.cell(f"{name}_div", "divider_in", dummy_clock_pins(name), ibias=reference)

    # divider, group A on the divide-by-two, group B on the retimer
    deck.cell("divider", "divider", f"{dummy_clock_pins('pi_e0')} "
                                    "div_oap div_oan div_obp div_obn div_ocp div_ocn")

    # D2's demux and converter, and a demux input stage on every other
    # sampler. Each demux that the lane lacks leaves its clock input stage
    # on its group's divider output, so both groups keep four demux clock
    # loads. The clock stage mirrors its input stage's bias diode.
    for name in SAMPLERS:
        clock = "div_obp div_obn" if name in GROUP_A else "div_ocp div_ocn"
        if name != STREAM_SAMPLER:
            reference = deck.cell(f"dmi_{name}", "demux_in", f"{name}_qp {name}_qn")
            deck.cell(f"dmc_{name}", "demux_clock_in", clock, ibias=reference)
            continue
        deck.cell(f"dm_{name}", "demux", f"{name}_qp {name}_qn {clock} "
                                         f"{name}_m0p {name}_m0n {name}_m1p {name}_m1n")
        for output in (0, 1):
            if output == STREAM_OUTPUT:
                deck.cell(f"c2c_{name}", "c2c", f"{name}_m{output}p {name}_m{output}n stream", vdd=True)
                continue
            for side in "pn":
                node = f"{name}_m{output}{side}"
                deck.add(cap(f"{node}_c2c", node, loads["c2c_input"]))

    # clock converter, word clock and the sixteen deser clock inputs
    # The converter takes the divide-by-two inverted, so the deser shifts about
    # half a 1.25 GHz period after group A's data change and 200 ps after
    # group B's, not on top of group A's change.
    deck.cell("c2c_clock", "c2c", "div_oan div_oap bitclk", vdd=True)
    deck.cell("wclk", "wclk", "bitclk wordclk", vcc=False, vdd=True, ibias=False)
    deck.cell("deser", "deser", "stream bitclk wordclk q0 q1 q2 q3", vcc=False, vdd=True, ibias=False)
    # the stand-ins carry no data and are alike, so they run as one instance
    # of the input stage with every device in DESER_IDLE copies
    deck.cell("din_idle", "deser_in", "0 bitclk wordclk din_q0 din_q1 din_q2 din_q3",
              vcc=False, vdd=True, ibias=False, subckt="deser_in_idle", copies=DESER_IDLE)
    deck.add(cap("bitclk", "bitclk", WIRE["word_clock"]), cap("wordclk", "wordclk", WIRE["word_clock"]),
             cap("retime_banks", "wordclk", 4 * RETIME_CLOCK_PIN))
    for index in range(4):
        deck.add(cap(f"q{index}", f"q{index}", WIRE["logic_pin"]))

    # bias, with the outputs of the tails the lane lacks in their diodes
    deck.end_bias()
    deck.instances.append(("bias", "bias", True, False))
    deck.add("Vi_bias_vcc vccb vcc_bias 0",
             "Xbias iref vcm " + " ".join(f"ib{index}" for index in range(BIAS_OUTPUTS)) + " vcc_bias 0 bias")
    return deck


def dummy_clock_pins(name):
    """Divider clock pins on an interpolator's outputs: ca on minus, cb on plus."""
    return f"{name}n {name}p {name}p {name}n"
