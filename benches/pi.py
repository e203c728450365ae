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
CLOCK_EDGE    = 20e-12       # as a linear ramp, 16 ps 10-90 %
CLOCK_OPEN    = 0.8          # V per side behind 50 ohm
CLOCK_START   = 0.2e-9
RAMP          = 1e-9         # latch supplies
CODE_EDGE     = 20e-12       # as a linear ramp
CODE_SOURCE   = 100          # ohm, a CMOS output
SETTLE        = 13           # periods at code 0 before the sweep
DELAY_GUESS   = 100e-12      # bench phase to output, for placing the code changes
DELAY_SPAN    = 80e-12       # largest allowed miss of that guess
LEAD          = 150e-12      # code change ahead of the previous code's edge
CODE_SKEW     = 20e-12
SKEW_CASES    = (16, 32, 64, 96, 0)
SKEW_HOLD     = 5

# The step divides the period, so the time points fall on the same places in
# every period. A 6 ps step moves single codes by up to 1 ps against a 2.5 ps
# run, and 7 ps and longer steps stop with a timestep too small.
TSTEP         = "5p"

# The bench phases are PULSE sources for the first GUARD periods only, because
# every PULSE corner is a breakpoint that restarts the time step. Smooth phases
# from the start stopped some runs with a timestep too small at a bench phase
# edge before 4.4 ns. SETTLE holds code 0 past the guard, so every code is
# measured on the even grid.
GUARD         = 11

# Each skewed change lands at the same place in the output period, because
# the move it causes depends on that place (at tt, 15 to 16 moves one period
# by 0.7 steps with the change 10 ps before the edge and 2.7 steps 40 ps after).
CHANGE_AFTER  = 40e-12

# s1 and w4 lead the other bits, so 15 to 16 passes through 31 and both
# double quadrant steps pass through the wrong I sign
LATE_PINS     = {"s0", "w0", "w1", "w2", "w3"}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def phase_source(name, degrees):
    # After GUARD pulses each phase goes on as a tanh of a sine with the same
    # crossings and 10-90 % edge, which sets no breakpoints. The smooth part
    # starts at a trough, where both parts sit low with no slope.
    rising = CLOCK_START + degrees / 360 * PERIOD
    handover = rising + GUARD * PERIOD - PERIOD / 4
    sharpness = interpolator.sharpness(0.8 * CLOCK_EDGE)
    shape = (f"tanh({sharpness:.6f}*sin({2 * np.pi / PERIOD:.6e}*(time-{rising:.6e})))"
             f"/tanh({sharpness:.6f})")
    smooth = f"(time < {handover:.6e} ? 0 : {CLOCK_OPEN / 2:g}*({shape}+1))"
    width = PERIOD / 2 - CLOCK_EDGE
    timing = f"{rising - CLOCK_EDGE / 2:.6g} {CLOCK_EDGE} {CLOCK_EDGE} {width:.6g} {PERIOD} {GUARD}"
    return (f"V{name}p m{name}p vcc PULSE({-CLOCK_OPEN} 0 {timing})\n"
            f"V{name}n m{name}n vcc PULSE(0 {-CLOCK_OPEN} {timing})\n"
            f"B{name}p s{name}p m{name}p V = {smooth}\n"
            f"B{name}n s{name}n m{name}n V = -{smooth}\n"
            f"R{name}p s{name}p c{name}p 50\n"
            f"R{name}n s{name}n c{name}n 50\n")


def code_sources(changes):
    # A sum of tanh steps, each centred where the 20 ps ramp crossed half way
    # and with its 10-90 % edge, so the pins set no breakpoints either
    width = 0.8 * CODE_EDGE / (2 * np.arctanh(0.8))
    start = interpolator.switches(changes[0].code).bits
    lines = []
    for pin, moves in interpolator.pin_edges(changes, CODE_SKEW, LATE_PINS).items():
        terms = [f"{start[pin]}"]
        level = start[pin]
        for time, new in moves:
            centre = time + CODE_EDGE / 2
            terms.append(f"{(new - level) / 2:+g}*(1+tanh((time-{centre:.6e})/{width:.6e}))")
            level = new
        lines.append(f"B{pin} d{pin} 0 V = {{vdd}}*({''.join(terms)})\n"
                     f"R{pin} d{pin} {pin} {CODE_SOURCE}")
    return "\n".join(lines)


def deck(changes, stop):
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
{code_sources(changes)}

* ----------------------------------------------------------------------------
* Load: two sampler clocks of opposite polarity and the divider's clocks
* ----------------------------------------------------------------------------
Vda    da     vlat   0
Vdb    db     vlat   -0.275
Xsa    da db outp outn qap qan ibsa vlat 0 sampler
Xsb    da db outn outp qbp qbn ibsb vlat 0 sampler
Xdv    outn outp outp outn oap oan obp obn ocp ocn ibd vlat 0 divider

.control
save v(cip) v(cin) v(outp) v(outn) vpi#branch vdd#branch vrx#branch
tran {TSTEP} {stop:.6g}
wrdata pi.txt v(cip)-v(cin) v(outp)-v(outn) i(vpi) i(vdd) i(vrx)
.endc
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(name, changes, stop):
    folder, _ = spice.run(name, deck(changes, stop))
    table = spice.load_table(folder / "pi.txt", ["reference", "output", "pi", "pi_vdd", "rx"])
    if table["time"][-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name}: transient ended at {table['time'][-1]:.4g} s")
    reference = wave.crossings(table["time"], table["reference"], 0.0, +1)
    edges = wave.crossings(table["time"], table["output"], 0.0, +1)
    if reference.size < 3 or edges.size < 3:
        raise spice.SimulationError(f"{name}: the clocks did not toggle")
    return table, reference, edges


def sweep(skew_cases):
    """Phase table over the 128 codes, with the settled delay, swing and currents.

    With skew_cases the quadrant and carry codes are entered with skewed
    pins, and the largest period move after them comes back too.
    """
    cases = SKEW_CASES if skew_cases else ()
    changes, windows, case_windows, stop = interpolator.sweep_plan(
        CLOCK_START + DELAY_GUESS, LEAD, SETTLE, cases, CHANGE_AFTER, SKEW_HOLD)
    table, reference, edges = simulate("sweep", changes, stop)
    phases = interpolator.phase_table(edges, reference, windows)

    delay = phases[0]
    if abs(delay - DELAY_GUESS) > DELAY_SPAN:
        raise spice.SimulationError(f"sweep: delay {delay * 1e12:.1f} ps is too far from the "
                                    f"{DELAY_GUESS * 1e12:.0f} ps that places the code changes")

    # code 0 settled before the first change
    settled = (table["time"] > CLOCK_START + (SETTLE - 2) * PERIOD) & (table["time"] < changes[1].time)
    swing = np.ptp(table["output"][settled]) / 2
    currents = {name: -float(np.mean(table[name][settled])) for name in ("pi", "pi_vdd", "rx")}

    moves = interpolator.largest_move(edges, case_windows, SKEW_HOLD + 1) if case_windows else None
    return phases, delay, swing, currents, moves


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    corner = spice.corner()
    skew_cases = corner["name"] == "tt" and not corner["seed"]
    table, delay, swing, currents, moves = sweep(skew_cases)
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
    if skew_cases:
        figures["skew_max_steps"] = moves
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
