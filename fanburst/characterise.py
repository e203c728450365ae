# ============================================================================
# fanburst/characterise.py : block runs that feed the link model
# ============================================================================
from pathlib import Path

import numpy as np

from fanburst import interpolator, spice, wave
from fanburst.lane import (BIAS_OUTPUTS, CLOCK_EDGE, DRIVER_CM, PAD_CAP, PERIOD, STARTED, UI,
                           WIRE, LaneError, bias_input, cap, clock_phase, dummy_clock_pins,
                           pwl_expression, supplies)

ROOT = Path(__file__).resolve().parent.parent

AC_START       = 25e6
AC_STOP        = 40e9
AC_POINTS      = 1600

CODE_STEP      = 16        # codes between those one interpolator measures
CODE_PERIODS   = 4         # clock periods a code is held
CODE_SETTLED   = 3e-12     # largest move of the last two edges of a hold
OFFSET_SPACING = 25e-12    # clock spacing of the offset run's samplers
OFFSET_CYCLES  = 12
SAMPLE_DELAY   = 250e-12   # sampler output read after its clock edge

# Bench levels below a cell's own vcc rail
DATA_LOW       = -0.28
CLOCK_HIGH     = -0.9
CLOCK_MID      = -1.04
CLOCK_LOW      = -1.18


# The kit's HBT model with self-heating can send ngspice's first Newton pass
# to NaN; a high shunt on every node settles it. The others are tried in
# turn when one fails.
AIDS = ["rshunt=1e9", "rshunt=1e10", "rshunt=1e8"]

# The plain Newton pass of an operating point fails on almost every deck
# here before ngspice falls back to gmin stepping, so that pass is skipped.
OP_START = "noopiter"

# A first time step below about 10 ps has failed at the initial time point.
TRAN_STEP = 10e-12


def simulate(name, body, includes=()):
    """spice.run with each convergence aid in turn; the last failure raises."""
    for attempt, aid in enumerate(AIDS):
        try:
            return spice.run(name, f".options {aid} {OP_START}\n{body}", includes=includes)
        except spice.SimulationError:
            if attempt == len(AIDS) - 1:
                raise


def channel_file(name):
    path = ROOT / "channels" / f"{name}.sp"
    if not path.exists():
        raise LaneError(f"{path} is missing: run python3 -m fanburst.channel")
    return str(path)


# ----------------------------------------------------------------------------
# Shared pieces
# ----------------------------------------------------------------------------

class Bias:
    """Bias cell outputs handed out in order. The outputs left over end in a
    converter's reference diode, the input that most of them serve.

    With ideal=True the outputs are bench references of 50 uA from vcc
    instead, which transients that need no VCM use to save time. In a
    transient every supply ramps up from zero (see lane.supplies); with
    ramped=False they stand at full value for an operating point.
    """

    def __init__(self, ideal=False):
        self.used = 0
        self.ideal = ideal

    def take(self):
        if self.used >= BIAS_OUTPUTS:
            raise LaneError(f"the bias cell has {BIAS_OUTPUTS} outputs")
        self.used += 1
        return f"ib{self.used - 1}"

    def lines(self, ramped=True):
        if self.ideal:
            return [*supplies(ramped), *(f"Iib{index} vcc ib{index} 50u" for index in range(self.used))]
        spare = [bias_input(f"ib{index}", f"ib{index}", "c2c") for index in range(self.used, BIAS_OUTPUTS)]
        outputs = " ".join(f"ib{index}" for index in range(BIAS_OUTPUTS))
        return [*supplies(ramped), f"Xbias iref vcm {outputs} vccb 0 bias", *spare]


def sampler_bank(bias, data, clocks, prefix="s"):
    """Samplers on the data pair, each ending in a demux_in load.

    clocks is a list of (plus, minus) clock nets, one per sampler.
    """
    lines = []
    for index, (plus, minus) in enumerate(clocks):
        name = f"{prefix}{index}"
        lines += [f"X{name} {data[0]} {data[1]} {plus} {minus} {name}_qp {name}_qn {bias.take()} vccr 0 sampler",
                  f"X{name}_load {name}_qp {name}_qn {bias.take()} vcc 0 demux_in"]
    return lines


def la_fanout(data):
    return [cap(f"fan{index}", node, WIRE["la_fanout"]) for index, node in enumerate(data)]


def read_ac(path, count):
    """Frequency and complex columns of an AC wrdata file."""
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 3 * count:
        raise LaneError(f"{path}: expected {3 * count} columns, got {table.shape}")
    columns = [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count)]
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise LaneError(f"{path}: values are not finite")
    return table[:, 0], columns


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise LaneError("measure missing from the log: " + ", ".join(missing))
    return [values[name] for name in names]


# ----------------------------------------------------------------------------
# Front end: far-end driver to the CTLE and LA outputs, per CTLE code
# ----------------------------------------------------------------------------

def front_end(loads, channel="channel_long", codes=range(8)):
    """AC transfer per CTLE code and the LA's limited swing.

    The driver's open-circuit differential voltage is the input. The CTLE
    output carries the real LA, and the LA its fan-out wiring and eight
    sampler data inputs, which stand in as their charge-equivalent
    capacitance from pin_loads (an AC run needs the operating point at full
    supply, which the samplers' latches make fail). Returns a dict with
    ctle (code: freq, h), la (freq, h, swing_mvppd) and the DC levels of
    both outputs.
    """
    bias = Bias()
    body = [".param c0=0 c1=0 c2=0 drive=0",
            f"Vdp drvp_s 0 DC {{{DRIVER_CM}+drive/2}} AC 0.5",
            f"Vdn drvn_s 0 DC {{{DRIVER_CM}-drive/2}} AC 0.5 180",
            "Rdp drvp_s drvp 50", "Rdn drvn_s drvn 50",
            f"Cdp drvp 0 {PAD_CAP:.4g}", f"Cdn drvn 0 {PAD_CAP:.4g}",
            f"Xchannel drvp drvn padp padn {channel}",
            "Xterm padp padn vcm vcc 0 rx_term",
            "Vc0 ctle_c0 0 {vdd*c0}", "Vc1 ctle_c1 0 {vdd*c1}", "Vc2 ctle_c2 0 {vdd*c2}",
            f"Xctle padp padn ctle_outp ctle_outn ctle_c0 ctle_c1 ctle_c2 {bias.take()} vcc vdd 0 ctle",
            f"Xla ctle_outp ctle_outn datap datan {bias.take()} vcc 0 la",
            *la_fanout(("datap", "datan")),
            cap("samplers_p", "datap", 8 * loads["sampler_data"]),
            cap("samplers_n", "datan", 8 * loads["sampler_data"])]
    body += bias.lines(ramped=False)

    control = [".control", "op",
               "let ctle_cm = (v(ctle_outp) + v(ctle_outn)) / 2",
               "let la_cm = (v(datap) + v(datan)) / 2",
               "let vcm_dc = v(vcm)",
               "print ctle_cm la_cm vcm_dc"]
    for code in codes:
        control += [f"alterparam c0={code & 1}", f"alterparam c1={(code >> 1) & 1}",
                    f"alterparam c2={(code >> 2) & 1}", "reset",
                    f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
                    f"wrdata ctle{code}.dat v(ctle_outp)-v(ctle_outn) v(datap)-v(datan)"]
    for sign, name in ((1, "high"), (-1, "low")):
        control += [f"alterparam drive={sign * 0.8}", "reset", "op",
                    f"let la_{name} = v(datap) - v(datan)", f"print la_{name}"]
    control += [".endc"]
    folder, log = simulate("front_end", "\n".join(body + control),
                           includes=[channel_file(channel)])
    values = spice.measures(log)
    ctle_cm, la_cm, vcm, high, low = need(values, "ctle_cm", "la_cm", "vcm_dc", "la_high", "la_low")
    common = {"ctle_out_v": ctle_cm, "la_out_v": la_cm, "vcm_v": vcm}

    ctle, la_gain = {}, []
    for code in codes:
        freq, (ctle_out, la_out) = read_ac(folder / f"ctle{code}.dat", 2)
        ctle[code] = {"freq": freq, "h": ctle_out}
        la_gain.append(la_out / ctle_out)
    swing = 1e3 * (high - low)
    if not swing > 0:
        raise LaneError(f"front_end: LA limited swing {swing:.4g} mV is not positive")
    la = {"freq": freq, "h": np.mean(la_gain, axis=0), "swing_mvppd": swing}
    return {"ctle": ctle, "la": la, "levels": common}


# ----------------------------------------------------------------------------
# Sampler decision instant
# ----------------------------------------------------------------------------

def sampler_clock(name, delay):
    """Clock pair between CLOCK_LOW and CLOCK_HIGH, through 50 ohm a side.

    The rising edge starts at delay and crosses half a CLOCK_EDGE later,
    with the 10-90 time of a linear CLOCK_EDGE ramp. A tanh of a sine sets
    no breakpoints, where the corners of a PULSE source restart the time
    step.
    """
    crossing = delay + CLOCK_EDGE / 2
    omega = 2 * np.pi / PERIOD
    sharpness = 2 * np.arctanh(0.8) / (omega * 0.8 * CLOCK_EDGE)
    shape = (f"tanh({sharpness:.6f}*sin({omega:.8e}*(time-{crossing:.6e})))"
             f"/tanh({sharpness:.6f})")
    half = (CLOCK_HIGH - CLOCK_LOW) / 2
    return [f"B{name}p {name}p_s vcc V = {CLOCK_MID:g} + {half:g}*{shape}",
            f"B{name}n {name}n_s vcc V = {CLOCK_MID:g} - {half:g}*{shape}",
            f"R{name}p {name}p_s {name}p 50",
            f"R{name}n {name}n_s {name}n 50"]


def sampler_offset(la_input_v, samplers=8):
    """Decision instant of the sampler after its clock pins' zero crossing.

    The real LA drives its eight samplers with 1010, at a bit period a
    little over one UI. Sampler k is clocked k * OFFSET_SPACING late, and
    the data slide past every clock by OFFSET_SPACING over the run, so the
    samplers together see every phase of both data edges. Returns seconds.
    """
    slip = OFFSET_SPACING / OFFSET_CYCLES
    bit = UI + slip / 4
    stop = STARTED + (OFFSET_CYCLES + 1) * PERIOD
    # the data start to toggle once the ramped samplers are up
    edges = np.arange(STARTED / 2, stop, bit)
    swing = np.where(np.arange(edges.size) % 2 == 0, 0.1, -0.1)
    times, values = [0.0], [swing[0]]
    for index in range(1, edges.size):
        times += [edges[index], edges[index] + 25e-12]
        values += [swing[index - 1], swing[index]]
    below = la_input_v - spice.corner()["vcc"]
    bias = Bias()
    times, values = held(times, values)
    body = [f"Bip inp_s vcc {pwl_expression(times, [below + value for value in values])}",
            f"Bin inn_s vcc {pwl_expression(times, [below - value for value in values])}",
            "Rip inp_s inp 50", "Rin inn_s inn 50",
            f"Xla inp inn datap datan {bias.take()} vcc 0 la",
            *la_fanout(("datap", "datan"))]
    pairs = []
    for index in range(samplers):
        body += sampler_clock(f"ck{index}", index * OFFSET_SPACING)
        pairs.append((f"ck{index}p", f"ck{index}n"))
    body += sampler_bank(bias, ("datap", "datan"), pairs)
    body += bias.lines()
    names, vectors = ["dp", "dn"], ["v(datap)", "v(datan)"]
    for index in range(samplers):
        names += [f"cp{index}", f"cn{index}", f"qp{index}", f"qn{index}"]
        vectors += [f"v(ck{index}p)", f"v(ck{index}n)", f"v(s{index}_qp)", f"v(s{index}_qn)"]
    body += [".control", f"tran {TRAN_STEP:g} {stop:.6g} 0 2p",
             f"wrdata offset.dat {' '.join(vectors)}", ".endc"]
    folder, _ = simulate("sampler_offset", "\n".join(body))

    table = spice.load_table(folder / "offset.dat", names)
    time = table["time"]
    instants, bits = [], []
    for index in range(samplers):
        clock = table[f"cp{index}"] - table[f"cn{index}"]
        edges = wave.crossings(time, clock, 0.0, +1)
        edges = edges[(edges > STARTED) & (edges + SAMPLE_DELAY < time[-1])]
        instants.append(edges)
        bits.append(wave.sample(time, table[f"qp{index}"] - table[f"qn{index}"], edges + SAMPLE_DELAY))
    return decision_offset(time, table["dp"] - table["dn"], np.concatenate(instants), np.concatenate(bits))


def decision_offset(time, data, edges, bits, span=60e-12, step=0.1e-12):
    """Delay after the clock edges at which the data explain the decisions.

    Every delay from -span to span is scored by the decisions that the data
    at edge + delay would give, and the middle of the widest run of
    best-scoring delays is returned. A best score that misses more than
    one decision in a hundred (at least two) raises, as does a run that
    fills the whole span, since then the data never cross near the edges.
    """
    edges = np.asarray(edges, dtype=float)
    bits = np.asarray(bits)
    if edges.size < 16 or edges.size != bits.size:
        raise LaneError("too few clock edges to place the decision instant")
    candidates = np.arange(-span, span + step / 2, step)
    misses = np.array([np.count_nonzero(wave.sample(time, data, edges + delay) != bits)
                       for delay in candidates])
    best = misses.min()
    if best > max(2, edges.size // 100):
        raise LaneError(f"no decision delay explains the sampled bits ({best} misses)")
    good = np.nonzero(misses == best)[0]
    runs = np.split(good, np.nonzero(np.diff(good) > 1)[0] + 1)
    run = max(runs, key=len)
    if len(run) == candidates.size:
        raise LaneError("the data never cross near the clock edges")
    return float(0.5 * (candidates[run[0]] + candidates[run[-1]]))


# ----------------------------------------------------------------------------
# Clock path delay per interpolator code
# ----------------------------------------------------------------------------

def clock_delays(phase0, step=CODE_STEP, hold=CODE_PERIODS):
    """Bench phase 0 to a data sampler's clock pins, per interpolator code.

    Two interpolators hang on the receivers of phases 0 and 90, as pi_d0
    and pi_d1 do in the lane, each with its two samplers, dummy divider
    clock inputs and its wiring. One transient steps the
    first through every step-th code and the second through the same codes
    shifted by a quadrant and half a step, holding each for hold clock
    periods, or two more after a change across a quadrant, which can take
    the interpolator's decode about 1 ns. The last rising crossing of each hold is timed
    against phase 0's open-circuit crossings (phase0 + k PERIOD), once it
    has stopped moving, and the codes between are interpolated. Returns 128
    delays in seconds.
    """
    shift = 32 + step // 2
    schedules = {"pia": list(range(0, interpolator.CODES, step))}
    schedules["pib"] = [(code + shift) % interpolator.CODES for code in schedules["pia"]]
    count = len(schedules["pia"])

    # a code entered across a quadrant boundary is held two periods more
    holds = [hold + 2 * any(index and codes[index] // 32 != codes[index - 1] // 32
                            for codes in schedules.values())
             for index in range(count)]
    changes = STARTED + PERIOD * np.r_[0, np.cumsum(holds)]
    stop = changes[-1]
    bias = Bias()
    body = []
    for degrees in (0, 90):
        body += clock_phase(f"ph{degrees}", degrees)
        body.append(f"Xclkrx{degrees} ph{degrees}p ph{degrees}n ck{degrees}p ck{degrees}n "
                    f"{bias.take()} vcc 0 clkrx")
    body += ["Vdatap datap vccr 0", f"Vdatan datan vccr {DATA_LOW}"]

    # code pins change at the start of each hold, with CMOS edges
    pins = ["s0", "s1", "w0", "w1", "w2", "w3", "w4"]
    for name, codes in schedules.items():
        for pin in pins:
            levels = [interpolator.switches(code).bits[pin] for code in codes]
            body += code_pin(f"{name}_{pin}", levels, changes)
        body += interpolator_load(name, f"X{name} ck0p ck0n ck90p ck90n {name}p {name}n "
                                        f"{' '.join(f'{name}_{pin}' for pin in pins)}", bias.take())
        body += sampler_bank(bias, ("datap", "datan"), [(f"{name}p", f"{name}n"), (f"{name}n", f"{name}p")],
                             prefix=f"{name}_s")
    body += bias.lines()
    body += [".control", f"tran {TRAN_STEP:g} {stop:.6g} 0 5p",
             "wrdata clock.dat v(piap) v(pian) v(pibp) v(pibn)", ".endc"]
    folder, _ = simulate("clock_delay", "\n".join(body))

    table = spice.load_table(folder / "clock.dat", ["piap", "pian", "pibp", "pibn"])
    measured = {}
    for name, codes in schedules.items():
        output = wave.crossings(table["time"], table[f"{name}p"] - table[f"{name}n"], 0.0, +1)
        for index, code in enumerate(codes):
            end = changes[index + 1] - PERIOD / 20
            inside = output[(output > end - 2.2 * PERIOD) & (output <= end)]
            if inside.size not in (2, 3):
                raise LaneError(f"clock_delay: code {code} has {inside.size} edges in its last two periods")
            move = inside[-1] - inside[-2] - PERIOD
            if abs(move) > CODE_SETTLED:
                raise LaneError(f"clock_delay: code {code} still moves by {move * 1e12:.1f} ps a period")
            measured[code] = (inside[-1] - phase0) % PERIOD
    codes = sorted(measured)
    return unwrap_codes(codes, [measured[code] for code in codes])


def interpolator_load(name, head, reference):
    """An interpolator instance line head, completed on its bias output
    reference, with its wiring and the dummy divider clock inputs that
    every interpolator but the divider's carries in the lane."""
    return [f"{head} {reference} vcc vdd 0 pi",
            cap(f"{name}p", f"{name}p", WIRE["pi_out"]), cap(f"{name}n", f"{name}n", WIRE["pi_out"]),
            f"X{name}_div {dummy_clock_pins(name)} {reference} vcc 0 divider_in"]


def held(times, values):
    """PWL corners with a last one a second later at the same level.

    A B source's pwl() carries its last segment's slope on past the last
    corner, so a run that ends after a ramp would see the level run away.
    """
    return [*times, times[-1] + 1.0], [*values, values[-1]]


def code_pin(net, levels, changes):
    """Code pin net through 100 ohm, at vdd times levels[i] from changes[i].

    Each change is a CLOCK_EDGE ramp. The ramps are a B source's pwl() of
    time, because the corners of a PWL source are breakpoints that restart
    the time step.
    """
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            times += [changes[index], changes[index] + CLOCK_EDGE]
            values += [levels[index - 1], levels[index]]
    if len(times) == 1:
        source = f"V{net} {net}_s 0 {{vdd*{values[0]}}}"
    else:
        times, values = held(times, values)
        points = ", ".join(f"{moment:.6g}, {value}" for moment, value in zip(times, values))
        source = f"B{net} {net}_s 0 V = {{vdd}}*pwl(time, {points})"
    return [source, f"R{net} {net}_s {net} 100"]


def unwrap_codes(codes, delays, count=interpolator.CODES, period=PERIOD):
    """Delays of every code from those of a few, rising through one period.

    The measured delays are unwrapped in code order, and the codes between
    are interpolated, around the circle from the last code to the first.
    """
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.size < 4 or codes.size != delays.size or not np.all(np.isfinite(delays)):
        raise LaneError("too few or garbled code delays")
    steps = (np.diff(delays) + period / 2) % period - period / 2
    if np.any(steps <= 0):
        raise LaneError("measured clock delays do not rise with the code")
    unwrapped = delays[0] + np.r_[0.0, np.cumsum(steps)]
    closing = (delays[0] - unwrapped[-1]) % period
    ring_codes = np.r_[codes, codes[0] + count]
    ring = np.r_[unwrapped, unwrapped[-1] + closing]
    return np.interp(np.arange(count), ring_codes, ring)


# ----------------------------------------------------------------------------
# Stand-in pin loads
# ----------------------------------------------------------------------------

PIN_START  = 1.2e-9       # the latches' rails are up by 0.5 ns
PIN_RAMP   = 50e-12
PIN_HOLD   = 400e-12
PIN_SOURCE = 50            # ohm; an ideal source on an HBT base upsets the operating point


def pin_loads():
    """Charge-equivalent capacitance of the pins that stand in for cells.

    After the supplies are up, each pin is ramped over its swing in 50 ps
    through 50 ohm, with the other pins held at their levels. The
    charge it takes, less its DC current, over the swing gives farads per
    pin: demux_clock, c2c_input, deser_clock, deser_word_clock and
    sampler_data (clock high and low, averaged).
    """
    bias = Bias(ideal=True)
    swings = {}
    begin = PIN_START
    end = PIN_START + PIN_HOLD

    def ramp(name, node, low, high, swing, rail="vccr"):
        swings[name] = swing
        window = end - (begin - 20e-12)
        return [f"V{name} {node}_s {rail} PWL(0 {low} {begin:g} {low} {begin + PIN_RAMP:g} {high})",
                f"R{name} {node}_s {node} {PIN_SOURCE}",
                f".meas tran q_{name} integ i(V{name}) from={begin - 20e-12:g} to={end:g}",
                f".meas tran i0_{name} find i(V{name}) at={begin - 20e-12:g}",
                f".meas tran i1_{name} find i(V{name}) at={end:g}",
                f".meas tran c_{name} param='abs(q_{name} - 0.5 * (i0_{name} + i1_{name}) * {window:g})'"]

    def level(node, rail, value):
        return [f"V{node} {node}_s {rail} {value}", f"R{node} {node}_s {node} {PIN_SOURCE}"]

    vdd = spice.corner()["vdd"]
    body = [*level("data_high", "vccr", 0), *level("data_low", "vccr", DATA_LOW),
            *level("clock_high", "vccr", CLOCK_HIGH), *level("clock_low", "vccr", CLOCK_LOW),
            *level("clock_mid", "vccr", CLOCK_MID), "Vground ground 0 0"]

    body += ramp("demux", "dmx_ck", CLOCK_LOW, CLOCK_HIGH, 0.28)
    body.append(f"Xdemux data_high data_low dmx_ck clock_mid d_q0p d_q0n d_q1p d_q1n "
                f"{bias.take()} vccr 0 demux")
    body += ramp("c2c", "c2c_in", DATA_LOW, 0, 0.28)
    body.append(f"Xc2c c2c_in data_low c2c_out {bias.take()} vccr vddr 0 c2c")
    body += ramp("deser_ck", "ds_ck", -vdd, 0, vdd, "vddr")
    body.append("Xdeser_a ground ds_ck ground a_q0 a_q1 a_q2 a_q3 vddr 0 deser")
    body += ramp("deser_wck", "ds_wck", -vdd, 0, vdd, "vddr")
    body.append("Xdeser_b ground ground ds_wck b_q0 b_q1 b_q2 b_q3 vddr 0 deser")
    for name, plus, minus in (("sampler_high", "clock_high", "clock_low"),
                              ("sampler_low", "clock_low", "clock_high")):
        body += ramp(name, f"{name}_dp", DATA_LOW, 0, 0.28)
        body.append(f"X{name} {name}_dp data_low {plus} {minus} {name}_qp {name}_qn "
                    f"{bias.take()} vccr 0 sampler")
        body.append(f"X{name}_load {name}_qp {name}_qn {bias.take()} vccr 0 demux_in")
    body += bias.lines()
    body.append(f".tran {TRAN_STEP:g} {end + 20e-12:g} 0 2p")
    _, log = simulate("pin_loads", "\n".join(body))
    values = spice.measures(log)

    farads = {name: need(values, f"c_{name}")[0] / swing for name, swing in swings.items()}
    return {"demux_clock": farads["demux"], "c2c_input": farads["c2c"],
            "deser_clock": farads["deser_ck"], "deser_word_clock": farads["deser_wck"],
            "sampler_data": 0.5 * (farads["sampler_high"] + farads["sampler_low"])}


# ----------------------------------------------------------------------------
# Clock path delay at the ends of the range
# ----------------------------------------------------------------------------

SHIFT_CODE    = 16           # mid-quadrant
SHIFT_PERIODS = 2            # later edges move by under 0.03 ps a period
SUPPLY_STEP   = 0.05
VCC_NOMINAL   = 2.5


# Trap has lost its step in an interpolator input pair at ff and 105 C,
# after the supply ramp, so gear is tried last.
DRIFT_AIDS    = [*AIDS, "rshunt=1e9 method=gear"]


def simulate_at(name, body, temp=None):
    """simulate with the run moved to temp."""
    for attempt, aid in enumerate(DRIFT_AIDS):
        try:
            return spice.run(name, f".options {aid} {OP_START}\n{body}", temp=temp)
        except spice.SimulationError:
            if attempt == len(DRIFT_AIDS) - 1:
                raise


def clock_delay_at(phase0, temp=None, supply=1.0, code=SHIFT_CODE, name="clock_shift"):
    """Bench phase 0 to a data sampler's clock pins at one fixed code, with
    the run at temp and both supplies scaled by supply.

    The set-up is one interpolator of clock_delays' with its loads, so
    differences between runs give the clock path's drift.
    """
    if not 0.8 < supply < 1.2:
        raise LaneError(f"supply scale {supply!r} is no supply step")
    stop = STARTED + SHIFT_PERIODS * PERIOD
    bias = Bias()
    body = []
    if supply != 1.0:
        ctx = spice.corner()
        body.append(f".param vcc={ctx['vcc'] * supply:.6g} vdd={ctx['vdd'] * supply:.6g}")
    for degrees in (0, 90):
        body += clock_phase(f"ph{degrees}", degrees)
        body.append(f"Xclkrx{degrees} ph{degrees}p ph{degrees}n ck{degrees}p ck{degrees}n "
                    f"{bias.take()} vcc 0 clkrx")
    body += ["Vdatap datap vccr 0", f"Vdatan datan vccr {DATA_LOW}"]

    pins = ["s0", "s1", "w0", "w1", "w2", "w3", "w4"]
    levels = interpolator.switches(code).bits
    body += [f"Vpia_{pin} pia_{pin} 0 {{vdd*{levels[pin]}}}" for pin in pins]
    body += interpolator_load("pia", f"Xpia ck0p ck0n ck90p ck90n piap pian "
                                     f"{' '.join(f'pia_{pin}' for pin in pins)}", bias.take())
    body += sampler_bank(bias, ("datap", "datan"), [("piap", "pian"), ("pian", "piap")], prefix="pia_s")
    body += bias.lines()
    body += [".control", f"tran {TRAN_STEP:g} {stop:.6g} 0 5p",
             "wrdata shift.dat v(piap) v(pian)", ".endc"]
    folder, _ = simulate_at(name, "\n".join(body), temp)

    table = spice.load_table(folder / "shift.dat", ["piap", "pian"])
    return settled_delay(table["time"], table["piap"] - table["pian"], stop, phase0, name)


def settled_delay(time, clock, stop, phase0, label):
    """Last rising crossing before stop against phase0 + k PERIOD, once the
    clock has stopped moving."""
    edges = wave.crossings(time, clock, 0.0, +1)
    inside = edges[(edges > stop - 2.2 * PERIOD) & (edges <= stop)]
    if inside.size < 2:
        raise LaneError(f"{label}: {inside.size} edges in the last two periods")
    move = inside[-1] - inside[-2] - PERIOD
    if abs(move) > CODE_SETTLED:
        raise LaneError(f"{label}: still moves by {move * 1e12:.1f} ps a period")
    return float((inside[-1] - phase0) % PERIOD)


def delay_change(after, before):
    """after - before, for delays folded into one period."""
    return (after - before + PERIOD / 2) % PERIOD - PERIOD / 2


def clock_drift(phase0):
    """Clock-path delay changes: from the cold to the hot end of the
    temperature range, and for a supply step of SUPPLY_STEP at the corner's
    temperature. Returns (temperature s, supply s, figures).

    The step goes towards the nominal supply, so that the slow and fast
    corners stay within the specified 5 %.
    """
    ctx = spice.corner()
    scale = 1 + SUPPLY_STEP if ctx["vcc"] < VCC_NOMINAL - 1e-6 else 1 - SUPPLY_STEP
    cold = clock_delay_at(phase0, temp=spice.TEMP_LOW, name="clock_cold")
    hot = clock_delay_at(phase0, temp=spice.TEMP_HIGH, name="clock_hot")
    if abs(ctx["temp"] - spice.TEMP_LOW) < 1e-9:
        nominal = cold
    elif abs(ctx["temp"] - spice.TEMP_HIGH) < 1e-9:
        nominal = hot
    else:
        nominal = clock_delay_at(phase0, name="clock_nominal")
    stepped = clock_delay_at(phase0, supply=scale, name="clock_supply")
    figures = {"clock_cold_ps": 1e12 * cold, "clock_hot_ps": 1e12 * hot,
               "clock_nominal_ps": 1e12 * nominal, "clock_supply_ps": 1e12 * stepped,
               "supply_scale": scale}
    return delay_change(hot, cold), delay_change(stepped, nominal), figures


# ----------------------------------------------------------------------------
# Retiming bank clock-to-pin delay
# ----------------------------------------------------------------------------

BANK_WORD   = 8 * PERIOD
BANK_EDGE   = 60e-12           # word clock 10-90 %, a CMOS net
BANK_LAUNCH = 200e-12          # logic clock to code after the rising edge
BANK_SOURCE = 100              # ohm, a CMOS output
BANK_FIRST  = BANK_WORD / 4    # first falling edge, with the clock high at the start
BANK_PINS   = ("s0", "s1", "w0", "w1", "w2", "w3", "w4")

# A 20 ps largest step puts the pin crossings within 3 ps of a 5 ps run at
# tt, for a third of its 45 CPU seconds; the model needs the delay to a
# fraction of a bit only.
BANK_STEP   = 20e-12

# Code 0 clears all seven pins and code 96 sets them all, so every pin
# rises and falls twice. The first falling edge loads code 0 into flops that
# start in whatever state the operating point left.
BANK_CODES  = (0, 96, 0, 96, 0)


def word_clock_source(first_fall, word=BANK_WORD, edge=BANK_EDGE):
    """CMOS word clock at vdd, falling at first_fall and every word after,
    as a tanh of a sine through BANK_SOURCE."""
    sharpness = interpolator.sharpness(edge, word)
    shape = (f"tanh({sharpness:.6f}*sin({2 * np.pi / word:.6e}*(time-{first_fall:.6e})))"
             f"/tanh({sharpness:.6f})")
    return [f"Bwck wck_s 0 V = {{vdd}}*0.5*(1-{shape})", f"Rwck wck_s wck {BANK_SOURCE}"]


def code_delay():
    """Word clock's rise that launches a code to that code at the
    interpolator's pins: the bank takes it on the fall, half a word later,
    and drives its pins after its own delay."""
    return BANK_WORD / 2 + max(bank_delay())


def bank_delay():
    """Word clock's fall at the bank to its latest code pin at the
    interpolator's pins, rising and falling.

    The bank drives one interpolator, as in the pi bench's retimed
    transient. The interpolator's clock receivers sit balanced at their
    inputs' common mode, since only its pin filters and decode load the
    bank. The logic changes the code BANK_LAUNCH after each rising word
    clock edge. Returns (rising s, falling s), each the latest over the
    pins and the changes.
    """
    falls = BANK_FIRST + BANK_WORD * np.arange(len(BANK_CODES))
    changes = [0.0, *(falls[1:] - BANK_WORD / 2 + BANK_LAUNCH)]
    stop = falls[-1] + BANK_WORD / 2
    bias = Bias(ideal=True)
    body = []
    for degrees in (0, 90):
        body += [f"Vph{degrees}p ph{degrees}p vcc -0.4", f"Vph{degrees}n ph{degrees}n vcc -0.4",
                 f"Xclkrx{degrees} ph{degrees}p ph{degrees}n ck{degrees}p ck{degrees}n "
                 f"{bias.take()} vcc 0 clkrx"]
    for pin in BANK_PINS:
        body += code_pin(f"d{pin}", [interpolator.switches(code).bits[pin] for code in BANK_CODES], changes)
    body += word_clock_source(BANK_FIRST)
    body += [f"Xret {' '.join(f'd{pin}' for pin in BANK_PINS)} wck {' '.join(BANK_PINS)} vdd 0 pi_ret",
             f"Xpi ck0p ck0n ck90p ck90n piop pion {' '.join(BANK_PINS)} {bias.take()} vcc vdd 0 pi",
             cap("piop", "piop", WIRE["pi_out"]), cap("pion", "pion", WIRE["pi_out"])]
    body += bias.lines(ramped=False)
    vectors = ["v(wck)", *(f"v({pin})" for pin in BANK_PINS)]
    body += [".control", f"tran {TRAN_STEP:g} {stop:.6g} 0 {BANK_STEP:g}",
             f"wrdata bank.dat {' '.join(vectors)}", ".endc"]
    folder, _ = simulate("bank_delay", "\n".join(body))

    table = spice.load_table(folder / "bank.dat", ["wck", *BANK_PINS])
    if table["time"][-1] < 0.999 * stop:
        raise LaneError(f"bank_delay: the transient ended at {table['time'][-1]:.4g} s")
    vdd = spice.corner()["vdd"]
    levels = [[interpolator.switches(code).bits[pin] for code in BANK_CODES] for pin in BANK_PINS]
    return pin_delays(table["time"], table["wck"], {pin: table[pin] for pin in BANK_PINS},
                      dict(zip(BANK_PINS, levels)), vdd / 2, falls)


def pin_delays(time, clock, pins, levels, threshold, falls, window=BANK_WORD / 2):
    """Latest rising and latest falling delay from a falling clock crossing
    to a pin's crossing of threshold.

    levels[pin][i] is the level the pin takes at the i-th falling edge, and
    falls the nominal edges, the first of which only loads the starting
    code. Every change must cross once within window of its edge and every
    other edge must leave the pin alone, or the run raises.
    """
    measured = wave.crossings(time, clock, threshold, -1)
    edges = []
    for nominal in falls[1:]:
        near = measured[np.abs(measured - nominal) < window / 2]
        if near.size != 1:
            raise LaneError(f"bank_delay: {near.size} word clock falls near {nominal * 1e9:.2f} ns")
        edges.append(float(near[0]))

    delays = {+1: [], -1: []}
    for pin, value in pins.items():
        moves = wave.crossings(time, value, threshold)
        expected = sum(abs(b - a) for a, b in zip(levels[pin], levels[pin][1:]))
        if np.count_nonzero(moves > falls[0] + window) != expected:
            raise LaneError(f"bank_delay: pin {pin} moves outside the changes")
        for index, edge in enumerate(edges, start=1):
            inside = moves[(moves > edge) & (moves < edge + window)]
            step = levels[pin][index] - levels[pin][index - 1]
            if inside.size != abs(step):
                raise LaneError(f"bank_delay: pin {pin} crosses {inside.size} times after the "
                                f"fall at {edge * 1e9:.2f} ns, for a change of {step}")
            if step:
                delays[step].append(float(inside[0] - edge))
    if not delays[+1] or not delays[-1]:
        raise LaneError("bank_delay: the pins did not both rise and fall")
    return max(delays[+1]), max(delays[-1])
