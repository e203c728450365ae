#!/usr/bin/env python3
# ============================================================================
# benches/stress.py : device voltage limits over every cell
# ============================================================================
import sys
from pathlib import Path

from fanburst import spice, stress

LIBRARY = ["rx_term", "ctle", "la", "clkrx", "pi", "pi_ret", "sampler", "divider",
           "divider_in", "demux", "demux_in", "demux_clock_in", "c2c", "deser", "wclk", "bias"]

# Power sequence: vcc up and down with vdd at 0, vdd up with vcc at 0, then
# vcc up with vdd present. Inputs are held and scale with their own supply.
# Ramps of 1 us are faster than any on-chip regulator's, and slow enough for
# the 100 uA reference to charge the mirror gate line as it goes.
VCC_SEQUENCE = "PWL(0 0 1u {vcc} 1.5u {vcc} 2.5u 0 4u 0 5u {vcc} 5.5u {vcc})"
VDD_SEQUENCE = "PWL(0 0 2.5u 0 3.5u {vdd} 5.5u {vdd})"
POWER_STOP   = 5.5e-6
POWER_STEP   = 10e-9
STEADY_STEP  = 5e-12
RELTOL       = 1e-3
SETTLE       = "optran 0 0 0 50p 20n 0"
CHUNK        = 40
FIGURES      = ("vce_max_v", "vbc_max_v", "lv_max_v")

SCALE_CC = "(v(vcc)/{vcc})"
SCALE_DD = "(v(vdd)/{vdd})"


# ----------------------------------------------------------------------------
# Bench sources
# ----------------------------------------------------------------------------

class Fixture:
    """Lines of one fixture deck in steady or power-sequence mode."""

    def __init__(self, power, cells):
        self.power = power
        self.cells = cells
        self.lines = []

    def add(self, *lines):
        self.lines += lines

    def pattern(self, name, period, delay=0.0, edge=20e-12, level=1):
        # Square wave of +-1 at the given period, or held at level while the
        # supplies are sequenced.
        if self.power:
            self.add(f"Vpat_{name} pat_{name} 0 {level}")
        else:
            width = period / 2 - edge
            self.add(f"Vpat_{name} pat_{name} 0 PULSE(-1 1 {delay:.4g} {edge:.4g} "
                     f"{edge:.4g} {width:.4g} {period:.4g})")
        return f"v(pat_{name})"

    def steps(self, name, levels, step, edge=20e-12):
        # Held digital level that changes every step, +-1
        if self.power:
            self.add(f"Vpat_{name} pat_{name} 0 {levels[-1]}")
        else:
            points = [f"0 {levels[0]}"]
            for index, level in enumerate(levels[1:], start=1):
                points.append(f"{index * step:.4g} {levels[index - 1]}")
                points.append(f"{index * step + edge:.4g} {level}")
            self.add(f"Vpat_{name} pat_{name} 0 PWL({' '.join(points)})")
        return f"v(pat_{name})"

    def source(self, pin, expression, resistance):
        self.add(f"B_{pin} src_{pin} 0 V = {expression}",
                 f"R_{pin} src_{pin} {pin} {resistance}")

    def cml(self, pin_p, pin_n, pattern, offset=0.0, swing=0.275, resistance=100):
        # CML pair, high at vcc - offset, swing single-ended
        for pin, sign in ((pin_p, "+"), (pin_n, "-")):
            self.source(pin, f"{SCALE_CC} * ({{vcc}} - {offset + swing / 2:.4g} "
                             f"{sign} {swing / 2:.4g} * {pattern})", resistance)

    def cmos(self, pin, pattern, resistance=200):
        self.source(pin, f"{SCALE_DD} * {{vdd}} * (0.5 + 0.5 * {pattern})", resistance)

    def ibias(self, pin):
        # 50 uA from vcc, fading out smoothly as the pin nears vcc like a
        # pMOS mirror, so that the current stops with the supply
        self.add(f"B_{pin} vcc {pin} I = 25u * (1 + tanh((v(vcc) - v({pin}) - 0.3) / 0.1))")

    def load(self, pin, farads):
        self.add(f"C_{pin} {pin} 0 {farads}")


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------
# Each fixture drives the cells it measures from their real drivers where
# those are cells, and loads them with their real next stages. Cells that
# are only loads are measured in a fixture of their own.

DIODE = "sg13_lv_nmos w=2u l=1u ng=1"


def fixture_bias(deck):
    ports = deck.cells["bias"].ports
    outputs = [port for port in ports if port not in ("iref", "vcm", "vcc", "vss")]
    pins = ["iref" if port == "iref" else "vcm" if port == "vcm" else
            "vcc" if port == "vcc" else "0" if port == "vss" else f"out_{port}"
            for port in ports]
    deck.add("B_iref iref 0 I = 50u * (1 + tanh((v(iref) - 0.3) / 0.1))",
             f"Xbias {' '.join(pins)} bias")

    # Mirror diodes of the cells' tail references
    for port in outputs:
        deck.add(f"XMl_{port} out_{port} out_{port} 0 0 {DIODE}")

    # The far end pushes up to 2.6 mA into vcm and, since it powers up with
    # vcc, cannot lift vcm above three quarters of vcc.
    level = "1" if deck.power else "pwl(0 0 1n 0 6n 1)"
    deck.add(f"Vpat_push pat_push 0 {level}",
             "B_push 0 vcm I = 1.3m * v(pat_push) * (1 + tanh((0.75 * v(vcc) - v(vcm)) / 0.05))",
             "C_vcm vcm 0 10p")
    return 20e-9, ["xbias"]


def fixture_front(deck):
    data = deck.pattern("data", 400e-12, edge=25e-12)
    for pin, sign in (("padp", "+"), ("padn", "-")):
        deck.source(pin, f"{SCALE_CC} * (1.75 {sign} 0.2 * {data})", 50)
        deck.load(pin, "150f")
    deck.source("vcm", f"{SCALE_CC} * 1.75", 5)
    code = deck.steps("code", [-1, 1, -1], 1.2e-9)
    for bit in ("c0", "c1", "c2"):
        deck.cmos(bit, code)
    deck.ibias("ib_ctle")
    deck.ibias("ib_la")
    deck.add("Xterm padp padn vcm vcc 0 rx_term",
             "Xctle padp padn cop con c0 c1 c2 ib_ctle vcc vdd 0 ctle",
             "Xla cop con lap lan ib_la vcc 0 la")

    # Eight samplers, half on each clock polarity
    deck.cml("skp", "skn", deck.pattern("clock", 400e-12), offset=0.85, resistance=50)
    for index in range(8):
        clock = "skp skn" if index % 2 == 0 else "skn skp"
        deck.ibias(f"ib_s{index}")
        deck.add(f"Xs{index} lap lan {clock} s{index}p s{index}n ib_s{index} vcc 0 sampler")
    deck.add("Xw_lap lap 0 cparasitic c=180f", "Xw_lan lan 0 cparasitic c=180f")
    return 3.6e-9, ["xctle", "xla"]


# Code changes across quadrant boundaries: 0, 40 and 100
PI_CODES = {"s0": [-1, 1, 1], "s1": [-1, -1, 1], "w0": [-1, 1, 1], "w1": [-1, 1, 1],
            "w2": [-1, 1, -1], "w3": [-1, -1, 1], "w4": [-1, 1, 1]}


def fixture_clock(deck):
    # pi_e0 with its samplers, the divider and the demuxes it clocks
    phase_i = deck.pattern("i", 400e-12)
    phase_q = deck.pattern("q", 400e-12, delay=100e-12)
    deck.cml("cip", "cin", phase_i, offset=0.0, swing=0.8, resistance=50)
    deck.cml("cqp", "cqn", phase_q, offset=0.0, swing=0.8, resistance=50)
    for bit, levels in PI_CODES.items():
        deck.cmos(bit, deck.steps(bit, levels, 0.4e-9))
    for pin in ("ib_ci", "ib_cq", "ib_pi", "ib_dv", "ib_e0", "ib_e2", "ib_n2"):
        deck.ibias(pin)
    deck.add("Xclki cip cin ip in ib_ci vcc 0 clkrx",
             "Xclkq cqp cqn qp qn ib_cq vcc 0 clkrx",
             "Xpi ip in qp qn pip pin s0 s1 w0 w1 w2 w3 w4 ib_pi vcc vdd 0 pi",
             "Xw_pip pip 0 cparasitic c=20f", "Xw_pin pin 0 cparasitic c=20f")

    # pi_e1 shares the clock receivers, held at code 32, with its dummy
    # divider clock inputs on its own reference
    for bit in PI_CODES:
        deck.cmos(f"h{bit}", "1" if bit == "s0" else "(-1)")
    deck.ibias("ib_ph")
    deck.add("Xph ip in qp qn php phn hs0 hs1 hw0 hw1 hw2 hw3 hw4 ib_ph vcc vdd 0 pi",
             "Xw_php php 0 cparasitic c=20f", "Xw_phn phn 0 cparasitic c=20f",
             "Xphd phn php php phn ib_ph vcc 0 divider_in")

    # Edge samplers E0 and E2 on the LA's output level
    deck.cml("dp", "dn", deck.pattern("data", 200e-12, delay=50e-12), resistance=46)
    deck.add("Xe0 dp dn pip pin e0p e0n ib_e0 vcc 0 sampler",
             "Xe2 dp dn pin pip e2p e2n ib_e2 vcc 0 sampler",
             "Xn2 e2p e2n ib_n2 vcc 0 demux_in")

    # Divider, ca on the minus output and cb on the plus
    deck.add("Xdivider pin pip pip pin oap oan obp obn ocp ocn ib_dv vcc 0 divider")
    deck.ibias("ib_ck")
    deck.add("Xck oap oan ck ib_ck vcc vdd 0 c2c")

    # Four demux clock inputs on each divider clock, with the converters of
    # two demuxes. The fourth on ob is the lane's demux clock stage, on the
    # diode of the demux_in above, as the lane puts it.
    deck.cml("mdp", "mdn", deck.pattern("mdata", 800e-12, delay=200e-12), resistance=255)
    deck.cml("hdp", "hdn", "1", resistance=255)
    deck.add("Xmc3 obp obn ib_n2 vcc 0 demux_clock_in")
    for index in range(8):
        if index == 3:
            continue
        clock = "obp obn" if index < 4 else "ocp ocn"
        data = {0: "e0p e0n", 4: "mdp mdn"}.get(index, "hdp hdn")
        deck.ibias(f"ib_m{index}")
        deck.add(f"Xm{index} {data} {clock} m{index}q0p m{index}q0n m{index}q1p m{index}q1n "
                 f"ib_m{index} vcc 0 demux")
    for index in (0, 4):
        for output in ("q0", "q1"):
            name = f"m{index}{output}"
            deck.ibias(f"ib_{name}")
            deck.add(f"X{name} {name}p {name}n {name}c ib_{name} vcc vdd 0 c2c")
    return 1.2e-9, ["xclki", "xclkq", "xpi", "xphd", "xe0", "xe2", "xn2", "xmc3", "xdivider", "xm0",
                    "xm4"]


def fixture_stream(deck):
    # Converters from demux and divider outputs into the deserialiser and
    # word clock. Only one deser cell is simulated. The fifteen other clock
    # pins on each clock net are small CMOS gates and pass-gate sources that
    # draw no DC current, so they are given as wiring capacitance.
    deck.cml("dp", "dn", deck.pattern("data", 1.6e-9, delay=200e-12), resistance=790)
    deck.cml("kp", "kn", deck.pattern("clock", 800e-12), resistance=790)
    deck.ibias("ib_cd")
    deck.ibias("ib_ck")
    deck.add("Xcd dp dn d ib_cd vcc vdd 0 c2c",
             "Xck kp kn ck ib_ck vcc vdd 0 c2c",
             "Xwclk ck wck vdd 0 wclk",
             "Xdeser d ck wck q0 q1 q2 q3 vdd 0 deser",
             "Xw_ck ck 0 cparasitic c=60f", "Xw_wck wck 0 cparasitic c=60f")
    for pin in ("q0", "q1", "q2", "q3"):
        deck.add(f"Xw_{pin} {pin} 0 cparasitic c=5f")

    # An interpolator's code retiming bank on the word clock. Its outputs
    # drive the interpolator's pin filters, an rppd into a cap_cmim, which
    # draw no DC current and are given as wiring capacitance.
    code = deck.pattern("code", 6.4e-9, delay=2.4e-9)
    bits = ("s0", "s1", "w0", "w1", "w2", "w3", "w4")
    for bit in bits:
        deck.cmos(f"d{bit}", code)
        deck.add(f"Xw_{bit} {bit} 0 cparasitic c=20f")
    deck.add("Xret " + " ".join(f"d{bit}" for bit in bits) + " wck " + " ".join(bits) + " vdd 0 pi_ret")
    return 7e-9, ["xcd", "xck", "xwclk", "xdeser", "xret"]


# Name: cells needed, build, whether the operating point is found by a
# transient with the inputs held, matrix solver and largest step of the
# power sequence. Gmin and source stepping fail on the many latches of the
# clock fixture at some corners, while the bias fixture needs them.
# KLU gives the HBT fixtures the same waveforms at a third of the factor
# time. The stream fixture keeps the default solver, because its deser
# latches settle on the other side under KLU, both at the operating point
# and at power-up. Its power sequence runs at 5 ns, because at 10 ns it
# stops in the clock converters while vcc is absent, and it reads the
# deser's peak at the converters' first edge 16 mV low at ff.
FIXTURES = {
    "bias":   (["bias"], fixture_bias, False, "klu", POWER_STEP),
    "front":  (["rx_term", "ctle", "la", "sampler"], fixture_front, False, "klu", POWER_STEP),
    "clock":  (["clkrx", "pi", "sampler", "demux_in", "demux_clock_in", "divider", "divider_in",
                "demux", "c2c"],
               fixture_clock, True, "klu", POWER_STEP),
    "stream": (["c2c", "deser", "wclk", "pi_ret"], fixture_stream, False, "sparse", POWER_STEP / 2),
}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(name, build, cells_text, power, temp, settle=False, solver="sparse",
             power_step=POWER_STEP, method="trap", slow=1, aid=""):
    subckts, _ = stress.parse(cells_text)
    deck = Fixture(power, subckts)
    stop, measured = build(deck)
    if power:
        deck.add(f"Vcc vcc 0 {VCC_SEQUENCE}", f"Vdd vdd 0 {VDD_SEQUENCE}")
        step, stop = power_step / slow, POWER_STOP
    else:
        deck.add("Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}")
        step = STEADY_STEP / slow
    top = "\n".join(deck.lines)

    devices = stress.select(stress.devices_of(cells_text, top), measured)
    nodes = stress.nodes_of(devices)
    chunks = [nodes[i:i + CHUNK] for i in range(0, len(nodes), CHUNK)]

    # The power sequence starts from an unpowered chip, so from zero on every
    # node.
    body = [top]
    body += [".save " + " ".join(f"v({node})" for node in chunk) for chunk in chunks]
    body += [f".option {solver} method={method} reltol={RELTOL:g} {aid}".rstrip(), ".control"]
    body += [SETTLE] if settle and not power else []
    body += [f"tran {step:.4g} {stop:.4g}{' uic' if power else ''}"]
    body += [f"wrdata part{index}.txt " + " ".join(f"v({node})" for node in chunk)
             for index, chunk in enumerate(chunks)]
    body += [".endc"]

    run = f"{name}_{'power' if power else 'steady'}_{end_name(temp)}"
    folder, _ = spice.run(run, "\n".join(body), temp=temp)
    voltages = {}
    time = None
    for index, chunk in enumerate(chunks):
        table = spice.load_table(folder / f"part{index}.txt", chunk)
        if time is not None and (len(table["time"]) != len(time)):
            raise spice.SimulationError(f"{run}: saved tables differ in length")
        time = table["time"]
        voltages.update({node: table[node] for node in chunk})
    if time is None or time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"{run}: transient ended early")
    worst = stress.stresses(devices, voltages)
    return {figure: (entry, run, time[entry.index]) for figure, entry in worst.items()}


# The HBT model stops a run on a timestep now and then, at a different place
# under each rule and step. A failed run is repeated with half the step, then
# also with Gear integration. The last attempt leaves KLU and shunts every
# node, because on the frozen thermal state the front fixture's operating
# point at ff and 105 C found no pivot under KLU.
ATTEMPTS = [{"method": "trap"}, {"method": "trap", "slow": 2}, {"method": "gear", "slow": 2},
            {"method": "gear", "slow": 2, "solver": "sparse", "aid": "rshunt=1e9"}]


def run_fixture(name, build, cells_text, power, temp, settle=False, solver="sparse",
                power_step=POWER_STEP):
    for attempt, settings in enumerate(ATTEMPTS):
        options = dict(settings)
        chosen = options.pop("solver", solver)
        try:
            return simulate(name, build, cells_text, power, temp, settle, chosen, power_step,
                            **options)
        except spice.SimulationError as error:
            if attempt == len(ATTEMPTS) - 1:
                raise
            following = ", ".join(f"{key} {value}" for key, value in ATTEMPTS[attempt + 1].items())
            print(f"{name}: repeated ({following}) after: {str(error).splitlines()[0]}")


def end_name(temp):
    return "m" + f"{-temp:g}c" if temp < 0 else f"{temp:g}c"


def main():
    start = spice.cpu_seconds()
    ctx = spice.corner()
    cells_text = Path(ctx["netlist"]).read_text()
    try:
        defined, _ = stress.parse(cells_text)
    except stress.NetlistError as error:
        print(f"stress bench failed: {error}", file=sys.stderr)
        return 1
    missing = [cell for cell in LIBRARY if cell not in defined]

    # The corner's own temperature first, then the other end of the range
    ends = [ctx["temp"]]
    other = spice.other_end(ctx["temp"])
    if other is not None:
        ends.append(other)

    worst = {end: {} for end in ends}
    problems = [f"cell {cell} is not in the netlist" for cell in missing]
    for end in ends:
        for name, (cells, build, settle, solver, power_step) in FIXTURES.items():
            absent = [cell for cell in cells if cell in missing]
            if absent:
                problems.append(f"fixture {name}: not run, {', '.join(absent)} missing")
                continue
            for power in (False, True):
                begin = spice.cpu_seconds()
                try:
                    found = run_fixture(name, build, cells_text, power, end, settle, solver,
                                        power_step)
                except (spice.SimulationError, stress.NetlistError, KeyError, ValueError) as error:
                    problems.append(f"fixture {name} at {end:g} C: {error}")
                    break
                print(f"{name} {'power' if power else 'steady'} at {end:g} C: "
                      f"{spice.cpu_seconds() - begin:.1f} CPU seconds")
                for figure, (entry, run, at) in sorted(found.items()):
                    print(f"{run:24s} {figure:10s} {entry.value:7.3f} V  "
                          f"{entry.device} ({entry.cell}) at {at * 1e9:.2f} ns")
                    if figure not in worst[end] or entry.value > worst[end][figure][0].value:
                        worst[end][figure] = (entry, run, at)

    for end in ends:
        for figure in FIGURES:
            if figure not in worst[end]:
                problems.append(f"no device gave {figure} at {end:g} C")
        for figure, (entry, run, at) in sorted(worst[end].items()):
            print(f"worst {figure} at {end:g} C: {entry.value:.3f} V at {entry.device} "
                  f"(cell {entry.cell}, run {run}, {at * 1e9:.2f} ns)")
    if problems:
        for problem in problems:
            print(f"stress bench failed: {problem}", file=sys.stderr)
        return 1

    values = [{figure: entry.value for figure, (entry, _, _) in worst[end].items()} for end in ends]
    figures = stress.worst_of_ends(values[0], values[1] if len(values) > 1 else None, FIGURES)
    if other is not None:
        figures["temp_other_end_c"] = other
    figures["cpu_s"] = round(spice.cpu_seconds() - start, 1)
    spice.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
