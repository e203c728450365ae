#!/usr/bin/env python3
# ============================================================================
# benches/stress.py : device voltage limits over every cell
# ============================================================================
import sys
from pathlib import Path

from fanburst import spice, stress

LIBRARY = ["rx_term", "ctle", "la", "clkrx", "pi", "sampler", "divider",
           "demux", "demux_in", "c2c", "deser", "wclk", "bias"]

# Power sequence: vcc up and down with vdd at 0, vdd up with vcc at 0, then
# vcc up with vdd present. Inputs are held and scale with their own supply.
# Ramps of 1 us are faster than any on-chip regulator's, and slow enough for
# the 100 uA reference to charge the mirror gate line as it goes.
VCC_SEQUENCE = "PWL(0 0 1u {vcc} 1.5u {vcc} 2.5u 0 4u 0 5u {vcc} 5.5u {vcc})"
VDD_SEQUENCE = "PWL(0 0 2.5u 0 3.5u {vdd} 5.5u {vdd})"
POWER_STOP   = 5.5e-6
POWER_STEP   = 5e-9
CHUNK        = 40

SCALE_CC = "(v(vcc)/{vcc})"
SCALE_DD = "(v(vdd)/{vdd})"


# ----------------------------------------------------------------------------
# Bench sources
# ----------------------------------------------------------------------------

class Fixture:
    """Lines of one fixture deck in steady or power-sequence mode."""

    def __init__(self, power):
        self.power = power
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

def fixture_bias(deck):
    outputs = " ".join(f"out{i}" for i in range(32))
    deck.add("B_iref iref 0 I = 50u * (1 + tanh((v(iref) - 0.3) / 0.1))",
             f"Xbias iref vcm {outputs} vcc 0 bias")
    for i in range(32):
        deck.add(f"R_out{i} out{i} 0 {'10k' if i < 16 else '36k'}")
    # The far end pushes up to 2.6 mA into vcm and, since it powers up with
    # vcc, cannot lift vcm above three quarters of vcc.
    level = "1" if deck.power else "pwl(0 0 1n 0 6n 1)"
    deck.add(f"Vpat_push pat_push 0 {level}",
             "B_push 0 vcm I = 1.3m * v(pat_push) * (1 + tanh((0.75 * v(vcc) - v(vcm)) / 0.05))",
             "C_vcm vcm 0 10p")
    return 20e-9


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
    deck.load("lap", "250f")
    deck.load("lan", "250f")
    return 3.6e-9


# Code changes across quadrant boundaries: 0, 40 and 100
PI_CODES = {"s0": [-1, 1, 1], "s1": [-1, -1, 1], "w0": [-1, 1, 1], "w1": [-1, 1, 1],
            "w2": [-1, 1, -1], "w3": [-1, -1, 1], "w4": [-1, 1, 1]}


def fixture_clock(deck):
    phase_i = deck.pattern("i", 400e-12)
    phase_q = deck.pattern("q", 400e-12, delay=100e-12)
    deck.cml("cip", "cin", phase_i, offset=0.0, swing=0.8, resistance=50)
    deck.cml("cqp", "cqn", phase_q, offset=0.0, swing=0.8, resistance=50)
    for bit, levels in PI_CODES.items():
        deck.cmos(bit, deck.steps(bit, levels, 1e-9))
    for pin in ("ib_ci", "ib_cq", "ib_pi"):
        deck.ibias(pin)
    deck.add("Xclki cip cin ip in ib_ci vcc 0 clkrx",
             "Xclkq cqp cqn qp qn ib_cq vcc 0 clkrx",
             "Xpi ip in qp qn outp outn s0 s1 w0 w1 w2 w3 w4 ib_pi vcc vdd 0 pi")
    deck.load("outp", "120f")
    deck.load("outn", "120f")
    return 3e-9


def fixture_sampler(deck):
    deck.cml("dp", "dn", deck.pattern("data", 200e-12, delay=50e-12))
    deck.cml("ckp", "ckn", deck.pattern("clock", 400e-12), offset=0.85, resistance=50)
    deck.ibias("ib")
    deck.add("Xsampler dp dn ckp ckn qp qn ib vcc 0 sampler")
    deck.load("qp", "30f")
    deck.load("qn", "30f")
    return 3e-9


def fixture_divider(deck):
    clock = deck.pattern("clock", 400e-12)
    deck.cml("can", "cap", clock, offset=0.85, resistance=50)
    deck.cml("cbp", "cbn", clock, offset=0.85, resistance=50)
    deck.ibias("ib")
    deck.add("Xdivider cap can cbp cbn oap oan obp obn ocp ocn ib vcc 0 divider")
    for pin in ("oap", "oan"):
        deck.load(pin, "20f")
    for pin in ("obp", "obn", "ocp", "ocn"):
        deck.load(pin, "80f")
    return 4e-9


def fixture_demux(deck):
    deck.cml("dp", "dn", deck.pattern("data", 800e-12, delay=200e-12))
    deck.cml("ckp", "ckn", deck.pattern("clock", 800e-12), offset=0.85, resistance=50)
    deck.ibias("ib")
    deck.add("Xdemux dp dn ckp ckn q0p q0n q1p q1n ib vcc 0 demux")
    for pin in ("q0p", "q0n", "q1p", "q1n"):
        deck.load(pin, "20f")
    return 4e-9


def fixture_demux_in(deck):
    deck.cml("dp", "dn", deck.pattern("data", 800e-12))
    deck.ibias("ib")
    deck.add("Xdemux_in dp dn ib vcc 0 demux_in")
    return 3e-9


def fixture_c2c(deck):
    deck.cml("inp", "inn", deck.pattern("data", 800e-12))
    deck.ibias("ib")
    deck.add("Xc2c inp inn out ib vcc vdd 0 c2c")
    deck.load("out", "50f")
    return 4e-9


def fixture_deser(deck):
    deck.cmos("d", deck.pattern("data", 1.6e-9, delay=200e-12))
    deck.cmos("ck", deck.pattern("clock", 800e-12))
    deck.cmos("wck", deck.pattern("word", 3.2e-9, delay=400e-12))
    deck.add("Xdeser d ck wck q0 q1 q2 q3 vdd 0 deser")
    for pin in ("q0", "q1", "q2", "q3"):
        deck.load(pin, "10f")
    return 7e-9


def fixture_wclk(deck):
    deck.cmos("ck", deck.pattern("clock", 800e-12))
    deck.add("Xwclk ck wck vdd 0 wclk")
    deck.load("wck", "100f")
    return 7e-9


FIXTURES = {
    "bias":     (["bias"], fixture_bias),
    "front":    (["rx_term", "ctle", "la"], fixture_front),
    "clock":    (["clkrx", "pi"], fixture_clock),
    "sampler":  (["sampler"], fixture_sampler),
    "divider":  (["divider"], fixture_divider),
    "demux":    (["demux"], fixture_demux),
    "demux_in": (["demux_in"], fixture_demux_in),
    "c2c":      (["c2c"], fixture_c2c),
    "deser":    (["deser"], fixture_deser),
    "wclk":     (["wclk"], fixture_wclk),
}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(name, build, cells_text, power, method="trap"):
    deck = Fixture(power)
    stop = build(deck)
    if power:
        deck.add(f"Vcc vcc 0 {VCC_SEQUENCE}", f"Vdd vdd 0 {VDD_SEQUENCE}")
        step, stop = POWER_STEP, POWER_STOP
    else:
        deck.add("Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}")
        step = 5e-12
    top = "\n".join(deck.lines)

    devices = stress.devices_of(cells_text, top)
    if not devices:
        return {}, 0
    nodes = stress.nodes_of(devices)
    chunks = [nodes[i:i + CHUNK] for i in range(0, len(nodes), CHUNK)]

    body = [top]
    body += [".save " + " ".join(f"v({node})" for node in chunk) for chunk in chunks]
    body += [f".option method={method} reltol=1e-4", ".control", f"tran {step:.4g} {stop:.4g}"]
    body += [f"wrdata part{index}.txt " + " ".join(f"v({node})" for node in chunk)
             for index, chunk in enumerate(chunks)]
    body += [".endc"]

    run = f"{name}_{'power' if power else 'steady'}"
    folder, _ = spice.run(run, "\n".join(body))
    voltages = {}
    time = None
    for index, chunk in enumerate(chunks):
        table = spice.load_table(folder / f"part{index}.txt", chunk)
        if time is not None and (len(table["time"]) != len(time)):
            raise spice.SimulationError(f"{run}: saved tables differ in length")
        time = table["time"]
        voltages.update({node: table[node] for node in chunk})
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"{run}: transient ended at {time[-1]:.3g} s")
    worst = stress.stresses(devices, voltages)
    return {figure: (entry, run, time[entry.index]) for figure, entry in worst.items()}, len(devices)


def run_fixture(name, build, cells_text, power):
    # The HBT model stops on a timestep now and then under either rule, at a
    # different place for each, so a failed run is repeated once with Gear.
    try:
        return simulate(name, build, cells_text, power)
    except spice.SimulationError as error:
        print(f"{name}: repeated with Gear integration after: {str(error).splitlines()[0]}")
        return simulate(name, build, cells_text, power, method="gear")


def main():
    ctx = spice.corner()
    cells_text = Path(ctx["netlist"]).read_text()
    try:
        defined, _ = stress.parse(cells_text)
    except stress.NetlistError as error:
        print(f"stress bench failed: {error}", file=sys.stderr)
        return 1
    missing = [cell for cell in LIBRARY if cell not in defined]

    worst = {}
    problems = [f"cell {cell} is not in the netlist" for cell in missing]
    for name, (cells, build) in FIXTURES.items():
        absent = [cell for cell in cells if cell in missing]
        if absent:
            print(f"fixture {name}: not run, {', '.join(absent)} missing")
            continue
        for power in (False, True):
            try:
                found, count = run_fixture(name, build, cells_text, power)
            except (spice.SimulationError, stress.NetlistError, KeyError, ValueError) as error:
                problems.append(f"fixture {name}: {error}")
                break
            for figure, (entry, run, at) in found.items():
                print(f"{run:18s} {figure:10s} {entry.value:7.3f} V  "
                      f"{entry.device} ({entry.cell}) at {at * 1e9:.2f} ns")
                if figure not in worst or entry.value > worst[figure][0].value:
                    worst[figure] = (entry, run, at)
            if count == 0:
                print(f"{name}: no npn13G2 or sg13_lv device")

    for figure in ("vce_max_v", "vbc_max_v", "lv_max_v"):
        if figure not in worst:
            problems.append(f"no device gave {figure}")

    for figure, (entry, run, at) in sorted(worst.items()):
        print(f"worst {figure}: {entry.value:.3f} V at {entry.device} "
              f"(cell {entry.cell}, run {run}, {at * 1e9:.2f} ns)")
    if problems:
        for problem in problems:
            print(f"stress bench failed: {problem}", file=sys.stderr)
        return 1

    figures = {figure: entry.value for figure, (entry, _, _) in worst.items()}
    figures["cpu_s"] = spice.cpu_seconds()
    spice.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
