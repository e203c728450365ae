#!/usr/bin/env python3
# ============================================================================
# benches/pi.py : phase interpolator code sweep from the bench phases
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from fanburst import interpolator, spice, wave  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
PERIOD       = interpolator.PERIOD
STEP         = PERIOD / interpolator.CODES
CLOCK_EDGE   = 20e-12
CLOCK_OPEN   = 0.8           # V per side behind 50 ohm
CLOCK_START  = 0.2e-9
TSTEP        = "5p"
CODE_EDGE    = 20e-12
CODE_SOURCE  = 100           # ohm, a CMOS output
CODE_SKEW    = 20e-12
SETTLE       = 5             # periods at code 0 before the sweep
HOLD         = 2             # periods a code in the sweep
CHANGE_AFTER = 40e-12        # code change after the output's rising edge
SKEW_CASES   = [(31, 32), (63, 64), (95, 96), (127, 0), (15, 16)]
SKEW_BEFORE  = 4
SKEW_AFTER   = 3
PINS         = ["s0", "s1", "w0", "w1", "w2", "w3", "w4"]

# s1 and w4 lead the other bits, so 15 to 16 passes through 31 and both
# double quadrant steps pass through the wrong I sign
LATE_PINS    = {"s0", "w0", "w1", "w2", "w3"}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def phase_source(name, degrees):
    start = CLOCK_START + degrees / 360 * PERIOD - CLOCK_EDGE / 2
    width = PERIOD / 2 - CLOCK_EDGE
    low, high = f"{{vcc-{CLOCK_OPEN}}}", "{vcc}"
    return (f"V{name}p s{name}p 0 PULSE({low} {high} {start:.6g} {CLOCK_EDGE} {CLOCK_EDGE} {width:.6g} {PERIOD})\n"
            f"V{name}n s{name}n 0 PULSE({high} {low} {start:.6g} {CLOCK_EDGE} {CLOCK_EDGE} {width:.6g} {PERIOD})\n"
            f"R{name}p s{name}p c{name}p 50\n"
            f"R{name}n s{name}n c{name}n 50\n")


def code_sources(schedule, skew=0.0):
    """PWL code pins from (time, code) pairs; the first pair holds from t = 0."""
    lines = []
    for pin in PINS:
        delay = skew if pin in LATE_PINS else 0.0
        level = interpolator.switches(schedule[0][1]).bits[pin]
        points = [(0.0, level)]
        for time, code in schedule[1:]:
            new = interpolator.switches(code).bits[pin]
            if new != level:
                edge = time + delay
                points += [(edge, level), (edge + CODE_EDGE, new)]
                level = new
        text = " ".join(f"{t * 1e12:.3f}p {'{vdd}' if v else '0'}" for t, v in points)
        lines.append(f"V{pin} d{pin} 0 PWL({text})\nR{pin} d{pin} {pin} {CODE_SOURCE}")
    return "\n".join(lines)


def deck(schedule, stop, skew=0.0):
    return f"""
* ----------------------------------------------------------------------------
* Supplies and bias references
* ----------------------------------------------------------------------------
Vcc    vcc    0      {{vcc}}
Vpi    vpi    0      {{vcc}}
Vrx    vrx    0      {{vcc}}
Vdd    vdd    0      {{vdd}}
Ipi    vpi    ibp    50u
Irxi   vrx    ibi    50u
Irxq   vrx    ibq    50u
Isa    vcc    ibsa   50u
Isb    vcc    ibsb   50u
Idv    vcc    ibd    50u

* ----------------------------------------------------------------------------
* Bench phases 0/180 and 90/270 into two clock receivers
* ----------------------------------------------------------------------------
{phase_source("i", 0)}
{phase_source("q", 90)}
Xrxi   cip cin ip in ibi vrx 0 clkrx
Xrxq   cqp cqn qp qn ibq vrx 0 clkrx

* ----------------------------------------------------------------------------
* Interpolator and code pins
* ----------------------------------------------------------------------------
Xpi    ip in qp qn outp outn s0 s1 w0 w1 w2 w3 w4 ibp vpi vdd 0 pi
{code_sources(schedule, skew)}

* ----------------------------------------------------------------------------
* Load: two sampler clocks of opposite polarity and the divider's clocks
* ----------------------------------------------------------------------------
Vda    da     0      {{vcc}}
Vdb    db     0      {{vcc-0.275}}
Xsa    da db outp outn qap qan ibsa vcc 0 sampler
Xsb    da db outn outp qbp qbn ibsb vcc 0 sampler
Xdv    outn outp outp outn oap oan obp obn ocp ocn ibd vcc 0 divider

.control
tran {TSTEP} {stop:.6g}
wrdata pi.txt v(cip)-v(cin) v(outp)-v(outn) i(vpi) i(vrx)
.endc
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(name, schedule, stop, skew=0.0):
    folder, _ = spice.run(name, deck(schedule, stop, skew))
    table = spice.load_table(folder / "pi.txt", ["reference", "output", "pi", "rx"])
    reference = wave.crossings(table["time"], table["reference"], 0.0, +1)
    edges = wave.crossings(table["time"], table["output"], 0.0, +1)
    if reference.size < 3 or edges.size < 3:
        raise spice.SimulationError(f"{name}: the clocks did not toggle")
    return table, reference, edges


def insertion_delay():
    """Delay from the bench phase to the output at code 0, output swing and supply currents."""
    stop = CLOCK_START + (SETTLE + 1) * PERIOD
    table, reference, edges = simulate("delay", [(0.0, 0)], stop)
    last = edges[-1]
    delay = (last - reference[reference <= last][-1]) % PERIOD
    late = table["time"] > stop - 2 * PERIOD
    swing = np.ptp(table["output"][late]) / 2
    currents = (-np.mean(table["pi"][late]), -np.mean(table["rx"][late]) / 2)
    return delay, swing, currents


def sweep(delay):
    """Phase table over the 128 codes, one code a period."""
    first = CLOCK_START + SETTLE * PERIOD
    changes = [first + code * HOLD * PERIOD + delay + code * STEP + CHANGE_AFTER
               for code in range(interpolator.CODES)]
    schedule = [(0.0, 0)] + [(time, code) for code, time in enumerate(changes)][1:]
    stop = changes[-1] + (HOLD + 0.5) * PERIOD
    _, reference, edges = simulate("sweep", schedule, stop)
    windows = [(time + (HOLD - 1) * PERIOD, time + HOLD * PERIOD) for time in changes]
    return interpolator.phase_table(edges, reference, windows)


def skew_steps(delay):
    """Largest move of one output period, in steps, across the skewed boundaries."""
    schedule, windows = [(0.0, SKEW_CASES[0][0])], []
    time = CLOCK_START + SETTLE * PERIOD + delay + CHANGE_AFTER
    for before, after in SKEW_CASES:
        if schedule[-1][1] != before:
            schedule.append((time, before))
            time += SKEW_BEFORE * PERIOD
        schedule.append((time, after))
        windows.append((time - 2 * PERIOD, time + SKEW_AFTER * PERIOD))
        time += SKEW_AFTER * PERIOD
    _, _, edges = simulate("skew", schedule, time + PERIOD / 2, CODE_SKEW)
    worst = 0.0
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size < SKEW_AFTER + 1:
            raise spice.SimulationError(f"skew run: too few output edges between {start:.4g} and {stop:.4g} s")
        worst = max(worst, float(np.max(np.abs(np.diff(inside) - PERIOD))) / STEP)
    return worst


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    corner = spice.corner()
    delay, swing, (pi_current, rx_current) = insertion_delay()
    table = sweep(delay)
    step = interpolator.steps(table)
    figures = {
        "monotonic_codes": interpolator.monotonic_count(table),
        "inl_ui":          interpolator.inl(table),
        "step_min_ps":     float(step.min() * 1e12),
        "step_max_ps":     float(step.max() * 1e12),
        "delay_ps":        float(delay * 1e12),
        "swing_mv":        float(swing * 1e3),
        "pi_mw":           float(pi_current * corner["vcc"] * 1e3),
        "clkrx_mw":        float(rx_current * corner["vcc"] * 1e3),
    }
    if corner["name"] == "tt" and not corner["seed"]:
        figures["skew_max_steps"] = skew_steps(delay)
    np.savetxt(spice.work_dir() / "phase_table.txt", table * 1e12, fmt="%.4f",
               header="output phase against the 0 degree bench phase, ps, codes 0 to 127")
    figures["cpu_s"] = float(spice.cpu_seconds())
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        sys.exit(1)
