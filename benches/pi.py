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
PERIOD        = interpolator.PERIOD
STEP          = PERIOD / interpolator.CODES
CLOCK_EDGE    = 20e-12
CLOCK_OPEN    = 0.8          # V per side behind 50 ohm
CLOCK_START   = 0.2e-9
RAMP          = 1e-9         # latch supplies
TSTEP         = "5p"
CODE_EDGE     = 20e-12
CODE_SOURCE   = 100          # ohm, a CMOS output
SETTLE        = 5            # periods at code 0 before the sweep
DELAY_GUESS   = 100e-12      # bench phase to output, for placing the code changes
DELAY_SPAN    = 80e-12       # largest allowed miss of that guess
LEAD          = 150e-12      # code change ahead of the previous code's edge
BOUNDARY_HOLD = 4            # periods for a code entered across a quadrant
MANY_BITS     = 3            # weight bits changed that earn a code two periods
CODE_SKEW     = 20e-12
SKEW_CASES    = [(31, 32), (63, 64), (95, 96), (127, 0), (15, 16)]
SKEW_BEFORE   = 5
SKEW_AFTER    = 5
CHANGE_AFTER  = 40e-12       # skew run: code change after the output's rising edge
PINS          = ["s0", "s1", "w0", "w1", "w2", "w3", "w4"]

# s1 and w4 lead the other bits, so 15 to 16 passes through 31 and both
# double quadrant steps pass through the wrong I sign
LATE_PINS     = {"s0", "w0", "w1", "w2", "w3"}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def phase_source(name, degrees):
    start = CLOCK_START + degrees / 360 * PERIOD - CLOCK_EDGE / 2
    width = PERIOD / 2 - CLOCK_EDGE
    timing = f"{start:.6g} {CLOCK_EDGE} {CLOCK_EDGE} {width:.6g} {PERIOD}"
    return (f"V{name}p s{name}p vcc PULSE({-CLOCK_OPEN} 0 {timing})\n"
            f"V{name}n s{name}n vcc PULSE(0 {-CLOCK_OPEN} {timing})\n"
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
* The latches of the load start on a ramped supply, because the operating
* point of the full deck fails with them at full supply. The interpolator and
* the clock receivers start at full supply, as in the lane.
Vcc    vcc    0      {{vcc}}
Vpi    vpi    0      {{vcc}}
Vrx    vrx    0      {{vcc}}
Vdd    vdd    0      {{vdd}}
Vlat   vlat   0      PWL(0 0 {RAMP} {{vcc}})
Ipi    vpi    ibp    50u
Irxi   vrx    ibi    50u
Irxq   vrx    ibq    50u
Isa    vlat   ibsa   PWL(0 0 {RAMP} 50u)
Isb    vlat   ibsb   PWL(0 0 {RAMP} 50u)
Idv    vlat   ibd    PWL(0 0 {RAMP} 50u)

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
Vda    da     vlat   0
Vdb    db     vlat   -0.275
Xsa    da db outp outn qap qan ibsa vlat 0 sampler
Xsb    da db outn outp qbp qbn ibsb vlat 0 sampler
Xdv    outn outp outp outn oap oan obp obn ocp ocn ibd vlat 0 divider

.control
tran {TSTEP} {stop:.6g}
wrdata pi.txt v(cip)-v(cin) v(outp)-v(outn) i(vpi) i(vdd) i(vrx)
.endc
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(name, schedule, stop, skew=0.0):
    folder, _ = spice.run(name, deck(schedule, stop, skew))
    table = spice.load_table(folder / "pi.txt", ["reference", "output", "pi", "pi_vdd", "rx"])
    if table["time"][-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name}: transient ended at {table['time'][-1]:.4g} s")
    reference = wave.crossings(table["time"], table["reference"], 0.0, +1)
    edges = wave.crossings(table["time"], table["output"], 0.0, +1)
    if reference.size < 3 or edges.size < 3:
        raise spice.SimulationError(f"{name}: the clocks did not toggle")
    return table, reference, edges


def sweep_schedule():
    """Code changes and measuring windows for all 128 codes.

    Each code is held one period, two when MANY_BITS or more weight bits
    change, or BOUNDARY_HOLD periods when it is entered across a quadrant. The change comes LEAD ahead of the previous code's
    expected edge, so the decode moves the weights just after that edge and
    the summing node has most of a period to settle before the measured one.
    """
    first = CLOCK_START + SETTLE * PERIOD
    schedule, windows = [(0.0, 0)], []
    periods = 0
    for code in range(interpolator.CODES):
        moved = bin(interpolator.switches(code).weight ^ interpolator.switches((code - 1) % interpolator.CODES).weight).count("1")
        hold = BOUNDARY_HOLD if code % interpolator.UNITS == 0 else 1 + (moved >= MANY_BITS)
        edge = first + periods * PERIOD + DELAY_GUESS + code * STEP
        if code:
            schedule.append((edge - LEAD, code))
        periods += hold
        last = first + periods * PERIOD + DELAY_GUESS + code * STEP
        windows.append((last - PERIOD / 2, last + PERIOD / 2))
    stop = windows[-1][1] + PERIOD / 4
    return schedule, windows, stop


def sweep():
    """Phase table over the 128 codes, with the settled delay, swing and currents."""
    schedule, windows, stop = sweep_schedule()
    table, reference, edges = simulate("sweep", schedule, stop)

    # code 0 settled before the first change
    begin, end = CLOCK_START + (SETTLE - 2) * PERIOD, schedule[1][0]
    settled = (table["time"] > begin) & (table["time"] < end)
    inside = edges[(edges > begin) & (edges < end)]
    if inside.size == 0:
        raise spice.SimulationError("sweep: no output edge at code 0")
    delay = (inside[-1] - reference[reference <= inside[-1]][-1]) % PERIOD
    if abs(delay - DELAY_GUESS) > DELAY_SPAN:
        raise spice.SimulationError(f"sweep: delay {delay * 1e12:.1f} ps is too far from the "
                                    f"{DELAY_GUESS * 1e12:.0f} ps that places the code changes")
    swing = np.ptp(table["output"][settled]) / 2
    currents = {name: -float(np.mean(table[name][settled])) for name in ("pi", "pi_vdd", "rx")}
    return interpolator.phase_table(edges, reference, windows), delay, swing, currents


def skew_steps(delay):
    """Largest move of one output period, in steps, across the skewed boundaries."""
    schedule, windows = [(0.0, SKEW_CASES[0][0])], []
    time = CLOCK_START + SETTLE * PERIOD + delay + CHANGE_AFTER
    for before, after in SKEW_CASES:
        if schedule[-1][1] != before:
            schedule.append((time, before))
            time += SKEW_BEFORE * PERIOD
        schedule.append((time, after))
        windows.append((time - PERIOD, time + SKEW_AFTER * PERIOD))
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
    table, delay, swing, currents = sweep()
    step = interpolator.steps(table)
    figures = {
        "monotonic_codes": interpolator.monotonic_count(table),
        "inl_ui":          interpolator.inl(table),
        "step_min_ps":     float(step.min() * 1e12),
        "step_max_ps":     float(step.max() * 1e12),
        "delay_ps":        float(delay * 1e12),
        "swing_mv":        float(swing * 1e3),
        "pi_mw":           1e3 * (currents["pi"] * corner["vcc"] + currents["pi_vdd"] * corner["vdd"]),
        "clkrx_mw":        1e3 * currents["rx"] / 2 * corner["vcc"],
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
