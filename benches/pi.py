#!/usr/bin/env python3
# ============================================================================
# benches/pi.py : interpolator code sweep and retimed code changes
# ============================================================================
import argparse
import re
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
AFTER         = 60e-12       # code change after the previous code's measured edge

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

# ----------------------------------------------------------------------------
# Retimed code changes
# ----------------------------------------------------------------------------
WORD          = interpolator.WORD
WORD_EDGE     = 60e-12       # 10-90 %, a CMOS clock net
LAUNCH        = 200e-12      # logic clock to code pin after the rising word clock
CODE_SKEW     = 200e-12      # between any two code bits at the bank's inputs
SETTLED       = 3            # periods that give a code's settled edge

# The first falling word clock edge comes 280 ps before code 15's output edge
# (at DELAY_GUESS), so at tt the bank's outputs move about 40 ps after that
# edge, where an unretimed carry moved most. Each pair 16 codes higher lands
# 50 ps earlier in its output period, so the eight pairs cover the period in
# 50 ps steps, as the data interpolators do at their code offsets.
FIRST_FALL    = CLOCK_START + DELAY_GUESS + 15 * PERIOD / interpolator.CODES - 280e-12 + 5 * PERIOD

# s1 and w4 lead the other bits, so 15 to 16 passes through 31 and both
# double quadrant steps pass through the wrong I sign, or the other bits lead
ORDERS        = ({"s0", "w0", "w1", "w2", "w3"}, {"s1", "w4"})

# Both sides of every bench phase start at their crossing, so the operating
# point splits each pair's current evenly, as the frozen thermal state
# assumes.
BALANCE_END   = 100e-12


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def phase_source(name, degrees, balanced=False):
    # After GUARD pulses each phase goes on as a tanh of a sine with the same
    # crossings and 10-90 % edge, which sets no breakpoints. The smooth part
    # starts at a trough, where both parts sit low with no slope.
    rising = CLOCK_START + degrees / 360 * PERIOD
    handover = rising + GUARD * PERIOD - PERIOD / 4
    sharpness = interpolator.sharpness(0.8 * CLOCK_EDGE)
    shape = (f"tanh({sharpness:.6f}*sin({2 * np.pi / PERIOD:.6e}*(time-{rising:.6e})))"
             f"/tanh({sharpness:.6f})")
    smooth = f"(time < {handover:.6e} ? 0 : {CLOCK_OPEN / 2:g}*({shape}+1))"
    if balanced:
        hold = f"{CLOCK_OPEN / 4:g}*(1-tanh((time-{BALANCE_END / 2:.6e})/{BALANCE_END / 10:.6e}))"
        smooth = f"{smooth}+{hold}"
    width = PERIOD / 2 - CLOCK_EDGE
    timing = f"{rising - CLOCK_EDGE / 2:.6g} {CLOCK_EDGE} {CLOCK_EDGE} {width:.6g} {PERIOD} {GUARD}"
    return (f"V{name}p m{name}p vcc PULSE({-CLOCK_OPEN} 0 {timing})\n"
            f"V{name}n m{name}n vcc PULSE(0 {-CLOCK_OPEN} {timing})\n"
            f"B{name}p s{name}p m{name}p V = {smooth}\n"
            f"B{name}n s{name}n m{name}n V = -({smooth})\n"
            f"R{name}p s{name}p c{name}p 50\n"
            f"R{name}n s{name}n c{name}n 50\n")


def code_sources(changes, skew=0.0, source="d{pin}", node="{pin}"):
    # A sum of tanh steps, each centred where the 20 ps ramp crossed half way
    # and with its 10-90 % edge, so the pins set no breakpoints either
    width = 0.8 * CODE_EDGE / (2 * np.arctanh(0.8))
    start = interpolator.switches(changes[0].code).bits
    lines = []
    for pin, moves in interpolator.pin_edges(changes, skew).items():
        terms = [f"{start[pin]}"]
        level = start[pin]
        for time, new in moves:
            centre = time + CODE_EDGE / 2
            terms.append(f"{(new - level) / 2:+g}*(1+tanh((time-{centre:.6e})/{width:.6e}))")
            level = new
        lines.append(f"B{pin} {source.format(pin=pin)} 0 V = {{vdd}}*({''.join(terms)})\n"
                     f"R{pin} {source.format(pin=pin)} {node.format(pin=pin)} {CODE_SOURCE}")
    return "\n".join(lines)


def word_clock():
    # 312.5 MHz from a CMOS source, falling at FIRST_FALL and every word after
    sharpness = interpolator.sharpness(WORD_EDGE, WORD)
    shape = (f"tanh({sharpness:.6f}*sin({2 * np.pi / WORD:.6e}*(time-{FIRST_FALL:.6e})))"
             f"/tanh({sharpness:.6f})")
    return (f"Bwck lwck 0 V = {{vdd}}*0.5*(1-{shape})\n"
            f"Rwck lwck wck {CODE_SOURCE}")


def retimed_codes(changes):
    return f"""{code_sources(changes, CODE_SKEW, "l{pin}", "d{pin}")}
{word_clock()}
Xret   ds0 ds1 dw0 dw1 dw2 dw3 dw4 wck s0 s1 w0 w1 w2 w3 w4 vdd 0 pi_ret"""


def deck(codes, stop, vectors, balanced=False):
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
{phase_source("i", 0, balanced)}
{phase_source("q", 90, balanced)}
Xrxi   cip cin ip in ibi vrx 0 clkrx
Xrxq   cqp cqn qp qn ibq vrx 0 clkrx

* ----------------------------------------------------------------------------
* Interpolator and code pins
* ----------------------------------------------------------------------------
Xpi    ip in qp qn outp outn s0 s1 w0 w1 w2 w3 w4 ibp vpi vdd 0 pi
{codes}

* ----------------------------------------------------------------------------
* Load: two sampler clocks of opposite polarity and the divider's clocks
* ----------------------------------------------------------------------------
Vda    da     vlat   0
Vdb    db     vlat   -0.275
Xsa    da db outp outn qap qan ibsa vlat 0 sampler
Xsb    da db outn outp qbp qbn ibsb vlat 0 sampler
Xdv    outn outp outp outn oap oan obp obn ocp ocn ibd vlat 0 divider

* Extracted nets joined only through capacitors float at DC, and the
* operating point at ss found no pivot on them without a shunt
.options rshunt=1e12

.control
save {" ".join(sorted(saved(vectors)))}
tran {TSTEP} {stop:.6g}
wrdata pi.txt {" ".join(vectors)}
.endc
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
PINS = ("s0", "s1", "w0", "w1", "w2", "w3", "w4")

SWEEP_VECTORS  = {"reference": "v(cip)-v(cin)", "output": "v(outp)-v(outn)", "clkrx": "v(ip)-v(in)",
                  "pi": "i(vpi)", "pi_vdd": "i(vdd)", "rx": "i(vrx)"}
RETIME_VECTORS = {"output": "v(outp)-v(outn)", "wck": "v(wck)"} | {pin: f"v({pin})" for pin in PINS}


def saved(vectors):
    names = set()
    for vector in vectors:
        for kind, node in re.findall(r"([vi])\(([\w.]+)\)", vector):
            names.add(f"v({node})" if kind == "v" else f"{node}#branch")
    return names


# The HBT model stops a run on its time step now and then (the retimed
# transient at tt, at 3.95 ns in xpi.xqa1). A failed run is repeated at half
# the step, then also with Gear integration. Both steps divide the period.
ATTEMPTS = [{},
            {f"tran {TSTEP} ": "tran 2.5p "},
            {f"tran {TSTEP} ": "tran 2.5p ", ".control\n": ".option method=gear\n.control\n"}]


def simulate(name, codes, stop, vectors, balanced=False):
    folder, _, attempt = spice.run_first(name, deck(codes, stop, list(vectors.values()), balanced), ATTEMPTS)
    if attempt:
        print(f"{name}: ran on attempt {attempt + 1} ({ATTEMPTS[attempt]})")
    table = spice.load_table(folder / "pi.txt", list(vectors))
    if table["time"][-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name}: transient ended at {table['time'][-1]:.4g} s")
    edges = wave.crossings(table["time"], table["output"], 0.0, +1)
    if edges.size < 3:
        raise spice.SimulationError(f"{name}: the output did not toggle")
    return table, edges


def sweep():
    """Phase table and duty error over the 128 codes, with the settled delay,
    swings and currents."""
    changes, windows, stop = interpolator.sweep_plan(CLOCK_START + DELAY_GUESS, AFTER, SETTLE)
    table, edges = simulate("sweep", code_sources(changes), stop, SWEEP_VECTORS, balanced=True)
    reference = wave.crossings(table["time"], table["reference"], 0.0, +1)
    if reference.size < 3:
        raise spice.SimulationError("sweep: the bench phase did not toggle")
    phases = interpolator.phase_table(edges, reference, windows)

    delay = phases[0]
    if abs(delay - DELAY_GUESS) > DELAY_SPAN:
        raise spice.SimulationError(f"sweep: delay {delay * 1e12:.1f} ps is too far from the "
                                    f"{DELAY_GUESS * 1e12:.0f} ps that places the code changes")

    # every change must follow the edge that measures the code it leaves
    measured = interpolator.measured_edges(edges, windows)
    margins = interpolator.change_margins(changes, measured)
    if margins.min() <= 0 or margins.max() >= PERIOD / 4:
        raise spice.SimulationError(f"sweep: code changes {margins.min() * 1e12:.1f} to "
                                    f"{margins.max() * 1e12:.1f} ps after the measured edges")

    # Codes entered by more than bit 0 still move at the falling edges
    # around their measured edge (up to 4.6 ps on the schematic at tt), so
    # the duty error is read on the 64 codes entered by bit 0 alone.
    falling = wave.crossings(table["time"], table["output"], 0.0, -1)
    duty = np.full(interpolator.CODES, np.nan)
    quiet = interpolator.single_bit_codes()
    duty[quiet] = interpolator.code_duty(edges, falling, measured[quiet])

    # code 0 settled before the first change
    settled = (table["time"] > CLOCK_START + (SETTLE - 2) * PERIOD) & (table["time"] < changes[1].time)
    swings = {name: np.ptp(table[name][settled]) / 2 for name in ("output", "clkrx")}
    currents = {name: -float(np.mean(table[name][settled])) for name in ("pi", "pi_vdd", "rx")}
    return phases, duty, margins, delay, swings, currents


def retimed(vdd):
    """Largest edge displacement in codes, the bank's output spread and the
    output duty error, from every carry and quadrant boundary taken through
    the retiming bank."""
    changes, cases, stop = interpolator.retime_plan(FIRST_FALL, LAUNCH, ORDERS)
    table, edges = simulate("retime", retimed_codes(changes), stop, RETIME_VECTORS, balanced=True)
    time = table["time"]
    codes = interpolator.displacement(edges, cases, SETTLED)

    # every falling edge after the one that loads the first code
    falls = wave.crossings(time, table["wck"], vdd / 2, -1)
    falls = falls[falls > FIRST_FALL + WORD / 2]
    spread = interpolator.retime_spread(time, {pin: table[pin] for pin in PINS}, falls, vdd / 2, WORD / 2)

    settled = [(end - SETTLED * PERIOD, end) for _, end in cases]
    duty = interpolator.duty_error(time, table["output"], settled)
    return codes, spread, duty


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def sweep_figures(corner):
    table, duty, margins, delay, swings, currents = sweep()
    step = interpolator.steps(table)
    quiet = interpolator.single_bit_codes()
    skew, index = interpolator.worst(duty[quiet])
    np.savetxt(spice.work_dir() / "phase_table.txt", np.c_[table, duty] * 1e12, fmt="%.4f",
               header="output phase against the 0 degree bench phase and duty error (nan where not read), ps, codes 0 to 127")
    return {
        "monotonic_codes":  interpolator.monotonic_count(table),
        "inl_ui":           interpolator.inl(table),
        "step_min_ps":      float(step.min() * 1e12),
        "step_max_ps":      float(step.max() * 1e12),
        "delay_ps":         float(delay * 1e12),
        "change_after_ps":  float(margins.min() * 1e12),
        "swing_mv":         float(swings["output"] * 1e3),
        "clkrx_swing_mv":   float(swings["clkrx"] * 1e3),
        "output_skew_ps":   skew * 1e12,
        "output_skew_code": quiet[index],
        "pi_mw":            1e3 * (currents["pi"] * corner["vcc"] + currents["pi_vdd"] * corner["vdd"]),
        "clkrx_mw":         1e3 * currents["rx"] / 2 * corner["vcc"],
    }


def skew_figures(corner):
    codes, spread, duty = retimed(corner["vdd"])
    return {
        "skew_codes":     codes,
        "retime_skew_ps": spread * 1e12,
        "output_skew_ps": duty * 1e12,
    }


def main():
    parser = argparse.ArgumentParser(description="interpolator bench")
    parser.add_argument("--skew", action="store_true",
                        help="run the retimed carries and quadrant boundaries in place of the code sweep")
    args = parser.parse_args()
    corner = spice.corner()
    figures = skew_figures(corner) if args.skew else sweep_figures(corner)
    figures["cpu_s"] = float(spice.cpu_seconds())
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        sys.exit(1)
