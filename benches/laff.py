#!/usr/bin/env python3
# ============================================================================
# benches/laff.py : limiting amplifier and samplers on PRBS7
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fanburst import asymmetry, measure, prbs, spice, wave

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
UI          = 100e-12
PERIOD      = 4 * UI
SETTLE_BITS = 8          # 1010 before the PRBS7
PRBS_BITS   = 128
PROBE_BITS  = 16         # 1010 bits in the eye-centre run
TAIL_BITS   = 3          # run on past the last bit for its decision
DATA_EDGE   = 25e-12
CLOCK_EDGE  = 16e-12     # 10 to 90%
AMPLITUDE   = 0.040      # Vppd at the LA input
INPUT_DROP  = 0.4        # CTLE output level below vcc
STEPS       = ("4p", "3p", "2p")   # largest step, then the retries
SOLVERS     = {"klu": ".options klu", "sparse": "* sparse solver"}
CLOCK_SWING = 0.275      # per side
SOURCE_OHM  = 50
FANOUT_WIRE = "190f"     # per side; with eight sampler inputs about 250 fF
READ_DELAY  = 200e-12    # after the clock edge, inside the slave's hold

# Input offset sweep, as the swept shift of each data source (V)
SWEEP_SPAN  = 0.025
SWEEP_STEP  = 0.0005


def clock_drop(temp):
    """Clock high level below vcc: one follower VBE near 1 mA."""
    return 0.88 - 1.3e-3 * (temp - 27.0)


def clock_start(eye_phase, pair):
    """First rising edge of pair's p side, clear of the start of the run."""
    delay = eye_phase + pair * UI / 2
    while delay - CLOCK_EDGE / 2 < 50e-12:
        delay += PERIOD
    return delay


def pwl(levels, edge):
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            time = index * UI
            points += [(time - edge / 2, levels[index - 1]), (time + edge / 2, levels[index])]
    return " ".join(f"{time * 1e12:.2f}p {level}" for time, level in points)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def offset_deck():
    """LA alone on a slow differential sweep of its input.

    The LA is the first instance here and in the PRBS deck, so it draws the
    same mismatch in both. A sweep with the samplers attached needs gmin
    stepping at every point, because their latches sit mid-way at t = 0.
    """
    return "\n".join([
        "* supplies and references",
        "Vcc vcc 0 {vcc}",
        "Ila vcc ib_la 50u",
        "",
        "* swept differential source",
        f"Vdp vcc sdp {INPUT_DROP}",
        f"Vdn vcc sdn {INPUT_DROP}",
        "Vsweep sdp sdp_s 0",
        "Bsweep sdn_s sdn V = v(sdp,sdp_s)",
        f"Rdp sdp_s inp {SOURCE_OHM}",
        f"Rdn sdn_s inn {SOURCE_OHM}",
        "",
        "* amplifier and fan-out wiring",
        "Xla inp inn dp dn ib_la vcc 0 la",
        f"Xwp dp 0 cparasitic c={FANOUT_WIRE}",
        f"Xwn dn 0 cparasitic c={FANOUT_WIRE}",
        "",
        ".nodeset v(ib_la)=1.2",
        ".control",
        f"dc Vsweep {-SWEEP_SPAN} {SWEEP_SPAN} {SWEEP_STEP}",
        "wrdata offset.txt v(inp)-v(inn) v(dp)-v(dn)",
        ".endc",
    ])


def deck(bits, eye_phase, stop, temp, step, solver):
    half = AMPLITUDE / 4
    upper = [f"{INPUT_DROP - half if bit else INPUT_DROP + half:.4f}" for bit in bits]
    lower = [f"{INPUT_DROP + half if bit else INPUT_DROP - half:.4f}" for bit in bits]
    drop_high = clock_drop(temp)
    drop_low = drop_high + CLOCK_SWING
    lines = [
        "* supplies and references",
        "Vcc vcc 0 {vcc}",
        "Ila vcc ib_la 50u",
        "",
        "* data source",
        f"Vdp vcc sdp PWL({pwl(upper, DATA_EDGE)})",
        f"Vdn vcc sdn PWL({pwl(lower, DATA_EDGE)})",
        f"Rdp sdp inp {SOURCE_OHM}",
        f"Rdn sdn inn {SOURCE_OHM}",
        "",
        "* amplifier and fan-out wiring",
        "Xla inp inn dp dn ib_la vcc 0 la",
        f"Xwp dp 0 cparasitic c={FANOUT_WIRE}",
        f"Xwn dn 0 cparasitic c={FANOUT_WIRE}",
    ]

    # Clock pairs, one sampler on each polarity. The clocks are smooth
    # (tanh of a sine) rather than PULSE sources, because every PULSE corner
    # is a breakpoint that restarts the time step, and the 32 corners per
    # period set most of the run's time points.
    sharpness = 2 * np.arctanh(0.8) / (2 * np.pi / PERIOD * CLOCK_EDGE)
    middle = (drop_high + drop_low) / 2
    for pair in range(4):
        shape = (f"tanh({sharpness:.4f}*sin({2 * np.pi / PERIOD:.6e}*(time-"
                 f"{clock_start(eye_phase, pair):.6e})))/tanh({sharpness:.4f})")
        lines += [
            "",
            f"* clock pair {pair}",
            f"Bc{pair}p vcc sc{pair}p V = {middle:.4f} - {CLOCK_SWING / 2:.4f}*{shape}",
            f"Bc{pair}n vcc sc{pair}n V = {middle:.4f} + {CLOCK_SWING / 2:.4f}*{shape}",
            f"Rc{pair}p sc{pair}p ck{pair}p {SOURCE_OHM}",
            f"Rc{pair}n sc{pair}n ck{pair}n {SOURCE_OHM}",
        ]

    # Data samplers D0..D3 at 0/90/180/270 degrees, edge samplers as load
    samplers = {"d0": (0, "p"), "d1": (2, "p"), "d2": (0, "n"), "d3": (2, "n"),
                "e0": (1, "p"), "e1": (3, "p"), "e2": (1, "n"), "e3": (3, "n")}
    lines += ["", "* samplers and demux inputs"]
    for name, (pair, side) in samplers.items():
        other = "n" if side == "p" else "p"
        lines += [
            f"Is{name} vcc ib_s{name} 50u",
            f"Id{name} vcc ib_m{name} 50u",
            f"Xs{name} dp dn ck{pair}{side} ck{pair}{other} q{name}p q{name}n ib_s{name} vcc 0 sampler",
            f"Xm{name} q{name}p q{name}n ib_m{name} vcc 0 demux_in",
        ]

    # Operating point guesses. Without them the self-heating HBT model sends
    # the first Newton pass to NaN and gmin stepping is reported as failed.
    # The inner nodes of every cell are guessed too, because under KLU that
    # NaN stops the operating point of some mismatch samples altogether.
    states = ["v(ib_la)=1.2", "v(dp)={vcc}", f"v(dn)={{vcc-{CLOCK_SWING}}}"]
    states += [f"v(xla.{node})={{vcc-0.1}}" for node in ("ap", "an", "bp", "bn")]
    states += ["v(xla.ea)={vcc-1.2}", "v(xla.eb)={vcc-0.95}", "v(xla.ec)={vcc-0.9}"]
    for name in samplers:
        states += [f"v(ib_s{name})=0.8", f"v(ib_m{name})=0.8",
                   f"v(q{name}p)={{vcc}}", f"v(q{name}n)={{vcc-{CLOCK_SWING}}}",
                   f"v(xs{name}.mp)={{vcc}}", f"v(xs{name}.mn)={{vcc-{CLOCK_SWING}}}"]
        states += [f"v(xs{name}.{node})=0.73" for node in ("tm", "ts")]
        states += [f"v(xs{name}.{node})={{vcc-0.8}}" for node in ("edm", "ehm", "eds", "ehs")]
        states += [f"v(xm{name}.{node})={{vcc-0.14}}" for node in ("m1p", "m1n", "m3p", "m3n")]
        states += [f"v(xm{name}.{node})={{vcc-0.95}}" for node in ("e1d", "e3d")]
        states += [f"v(xm{name}.{node})=0.72" for node in ("t1", "t3")]
    lines += ["", ".nodeset " + " ".join(states)]

    vectors = ["v(dp)-v(dn)"] + [f"v(q{name}p)-v(q{name}n)" for name in ("d0", "d1", "d2", "d3")]
    lines += [
        "",
        SOLVERS[solver],
        f".tran {step} {stop * 1e12:.1f}p",
        ".control",
        "run",
        "wrdata laff.txt " + " ".join(vectors),
        "meas tran icc avg i(vcc) from=1n",
        ".endc",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def operating_point_failed(name):
    log = spice.work_dir() / name / f"{name}.log"
    text = log.read_text().lower() if log.exists() else ""
    return "operating point could not be simulated" in text or "initial timepoint" in text


def simulate(name, build, counter, temp=None):
    """Run a deck, again at a finer step each time the HBT model stalls it.

    KLU takes less than half the CPU time of Sparse here, with the same time
    points. On some mismatch samples its operating point goes to NaN in the
    first Newton pass, so such a deck is run again under Sparse at the same
    step.
    """
    solver = "klu"
    step_index = 0
    while True:
        try:
            return spice.run(name, build(STEPS[step_index], solver), temp=temp)
        except spice.SimulationError:
            if solver == "klu" and operating_point_failed(name):
                solver = "sparse"
                counter["solver_changes"] += 1
                continue
            if step_index == len(STEPS) - 1:
                raise
            step_index += 1
            counter["retries"] += 1


def input_offset(suffix, temp):
    folder, _ = spice.run(f"offset{suffix}", offset_deck(), temp=temp)
    table = spice.load_table(folder / "offset.txt", ["input", "output"])
    return asymmetry.input_offset(table["input"], table["output"])


def mismatch_sample():
    return "_mismatch" in Path(spice.corner()["header"]).read_text()


def eye_phase(suffix, temp, counter):
    """Eye centre at the LA output from a short 1010 run with a guessed phase."""
    stop = PROBE_BITS * UI
    folder, _ = simulate(f"probe{suffix}", lambda step, solver: deck(prbs.preamble(PROBE_BITS), UI / 2,
                                                                     stop, temp, step, solver),
                         counter, temp=temp)
    table = spice.load_table(folder / "laff.txt", ["la", "d0", "d1", "d2", "d3"])
    return measure.eye_centre(table["time"], table["la"], 3 * UI, UI)


def prbs_run(suffix, temp, phase, counter):
    """Errors, bits, phase error, margin and supply current on PRBS7."""
    bits = np.concatenate([prbs.preamble(SETTLE_BITS), prbs.prbs7(PRBS_BITS)])
    stop = (bits.size + TAIL_BITS) * UI
    folder, log = simulate(f"prbs{suffix}", lambda step, solver: deck(bits, phase, stop, temp, step, solver),
                           counter, temp=temp)
    table = spice.load_table(folder / "laff.txt", ["la", "d0", "d1", "d2", "d3"])
    icc = spice.measures(log).get("icc")
    if icc is None:
        raise spice.SimulationError("supply current was not measured")

    centre = measure.eye_centre(table["time"], table["la"], SETTLE_BITS * UI, UI)

    decisions = []
    for sampler, (pair, sign) in {"d0": (0, 0), "d1": (2, 0), "d2": (0, 1), "d3": (2, 1)}.items():
        edges = np.arange(clock_start(phase, pair) + sign * PERIOD / 2, stop, PERIOD)
        edges = edges[(edges > SETTLE_BITS * UI) & (edges + READ_DELAY < table["time"][-1])]
        decided = wave.sample(table["time"], table[sampler], edges + READ_DELAY)
        level = wave.levels_at(table["time"], table["la"], edges)
        decisions += list(zip(edges, decided, level))
    decisions.sort()
    received = np.array([bit for _, bit, _ in decisions], dtype=np.int8)
    levels = np.array([level for _, _, level in decisions])

    errors, compared, lag = prbs.compare(bits, received, SETTLE_BITS + 8)
    sent = bits[lag:lag + compared]
    margin = np.min(np.where(sent == 1, levels[:compared], -levels[:compared]))
    return {"errors": errors, "bits": compared,
            "phase_error_ps": float(((phase - centre + UI / 2) % UI - UI / 2) * 1e12),
            "margin_mv": float(margin * 1e3), "icc_ma": float(-icc * 1e3)}


def main():
    temp = spice.corner()["temp"]
    other = spice.other_end(temp)
    counter = {"retries": 0, "solver_changes": 0}

    # Corner temperature
    offset = input_offset("", temp)
    phase = eye_phase("", temp, counter)
    figures = prbs_run("", temp, phase, counter)
    figures["eye_phase_ps"] = phase * 1e12
    figures["offset_corner_mv"] = offset * 1e3
    figures["offset_mv"] = offset * 1e3

    # Other end of the temperature range. The offset sweep runs on every
    # sample, because mismatch sets the offset and the HBT offset grows with
    # absolute temperature. PRBS7 runs there on the nominal sample only: the
    # samples differ from it by their offset, which the sweep already covers
    # at both ends, and a second transient on every sample would double the
    # bench's CPU time.
    if other is not None:
        at_other = {"offset_mv": input_offset("_other", other) * 1e3}
        figures["offset_other_end_mv"] = at_other["offset_mv"]
        if not mismatch_sample():
            at_other.update(prbs_run("_other", other, eye_phase("_other", other, counter), counter))
            figures["errors_other_end"] = at_other["errors"]
            figures["bits_other_end"] = at_other["bits"]
        figures = asymmetry.worst_of_ends(figures, at_other)

    figures["retries"] = counter["retries"]
    figures["solver_changes"] = counter["solver_changes"]
    figures["cpu_s"] = round(spice.cpu_seconds(), 1)
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"laff: {error}", file=sys.stderr)
        sys.exit(1)
