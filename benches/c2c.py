#!/usr/bin/env python3
# ============================================================================
# benches/c2c.py : CML-to-CMOS converter, data errors and clock duty
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from fanburst import ends, measure, pins, prbs, spice, stimulus, wave  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
BIT          = 800e-12
EDGE         = 40e-12
SWING        = 0.25          # V per side, the low end of the CML data level
SOURCE       = 500           # ohm per side, a demux load resistor
START        = 0.4e-9
LEAD_BITS    = 8
PRBS_BITS    = 64
CLOCK_CYCLES = 6
SETTLE       = 2             # clock periods left out of the duty cycle
BENCH_EDGE   = 50e-12
ROUNDING     = 0.2           # corner rounding of the smooth data deck sources, in half swings

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------
DESER_COUNT  = 16
WORD_BRANCH  = 2e-15
CLOCK_TRUNK  = 30e-15
CLOCK_BRANCH = 3e-15
WORD_TRUNK   = 30e-15
LOGIC_PIN    = 5e-15
DATA_WIRE    = 5e-15


def cml_source(name, plus, minus, levels, period):
    return stimulus.cml_source(name, plus, minus, levels, period, EDGE, START, SWING, SOURCE)


# ----------------------------------------------------------------------------
# Smooth sources
# ----------------------------------------------------------------------------
# The data deck's sources are sums of rounded linear ramps rather than PWL
# sources, because every PWL corner is a breakpoint that restarts the time
# step, and the 364 corners of the data and deser clock set a quarter of the
# run's time points.

def ramp_scale():
    """Scale on the ramp argument that keeps the 10-90 % edge of a linear ramp."""
    low, high = 1.0, 2.0
    for _ in range(60):
        scale = (low + high) / 2
        low, high = (scale, high) if stimulus.rounded(0.8 * scale, ROUNDING) < 0.8 else (low, scale)
    return scale


def smooth_levels(levels, period, edge, start):
    """Expression from 0 to 1 of a stream of 0/1 levels, with the crossings
    and 10-90 % edges of stimulus.levels_pwl."""
    if len(levels) == 0:
        raise ValueError("no levels to drive")
    scale = ramp_scale()
    terms = [f"{levels[0]}"]
    for index in range(1, len(levels)):
        step = levels[index] - levels[index - 1]
        if step:
            centre = start + index * period + edge / 2
            x = f"{scale / (edge / 2):.6e}*(time-{centre:.6e})"
            terms.append(f"{step / 4:+g}*(2+{stimulus.rounded_expression(x, ROUNDING)})")
    return "".join(terms)


def smooth_cml_source(name, plus, minus, levels, period):
    shape = smooth_levels(list(levels), period, EDGE, START)
    return f"""
B{name}p  {name}_sp vcc    V = {-SWING:g}+{SWING:g}*({shape})
B{name}n  {name}_sn vcc    V = {-SWING:g}*({shape})
R{name}p  {name}_sp {plus}  {SOURCE}
R{name}n  {name}_sn {minus} {SOURCE}
"""


def supplies():
    return """
* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vcc    vcc    0      {vcc}
Vdd    vdd    0      {vdd}
Vdut   vdut   0      {vdd}
Vcdut  vcdut  0      {vcc}
Ibias  vcdut  ibias  50u
"""


# ----------------------------------------------------------------------------
# Data converter
# ----------------------------------------------------------------------------

def data_deck(bits):
    stop = START + (len(bits) + 1) * BIT
    clock = [index % 2 for index in range(2 * len(bits) + 4)]
    clock_shape = smooth_levels(clock, BIT / 2, BENCH_EDGE, START)
    return supplies() + f"""
* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
{smooth_cml_source("d", "inp", "inn", bits, BIT)}
* bench clock for the loading deser, rising mid-bit
Bck    cks    0      V = {{vdd}}*({clock_shape})
Rck    cks    ck     100

* ----------------------------------------------------------------------------
* Converter and its load
* ----------------------------------------------------------------------------
Xdut   inp inn dout ibias vcdut vdut 0 c2c
Xwd    dout   0      cparasitic c={DATA_WIRE}
Xload  dout ck 0 lq0 lq1 lq2 lq3 vdd 0 deser

.tran 20p {stop * 1e9:.3f}n
.control
run
wrdata data.txt v(dout)
meas tran ivcc avg i(Vcdut) from={START * 1e9:.3f}n to={stop * 1e9:.3f}n
meas tran ivdd avg i(Vdut) from={START * 1e9:.3f}n to={stop * 1e9:.3f}n
.endc
"""


# ----------------------------------------------------------------------------
# Clock converter
# ----------------------------------------------------------------------------

def clock_deck(loads):
    # One deser cell is simulated, and the other fifteen ck and wck pins are
    # their measured charge at this corner and temperature.
    stop = START + (CLOCK_CYCLES + 0.5) * BIT
    levels = [index % 2 for index in range(2 * CLOCK_CYCLES + 2)]
    clock_net = CLOCK_TRUNK + DESER_COUNT * CLOCK_BRANCH + (DESER_COUNT - 1) * loads["ck"]
    word_net = (WORD_TRUNK + LOGIC_PIN + DESER_COUNT * WORD_BRANCH
                + (DESER_COUNT - 1) * loads["wck"])
    return supplies() + f"""
* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
{cml_source("c", "inp", "inn", levels, BIT / 2)}

* ----------------------------------------------------------------------------
* Converter, word clock and the deser clock pins
* ----------------------------------------------------------------------------
Xdut   inp inn ck ibias vcdut vdut 0 c2c
Xwt    ck     0      cparasitic c={clock_net:.4g}
Xwclk  ck wck vdd 0 wclk
Xww    wck    0      cparasitic c={word_net:.4g}
Xdes   0 ck wck dq0 dq1 dq2 dq3 vdd 0 deser

.tran 20p {stop * 1e9:.3f}n
.control
run
wrdata clock.txt v(ck)
meas tran ivcc avg i(Vcdut) from={START * 1e9:.3f}n to={stop * 1e9:.3f}n
meas tran ivdd avg i(Vdut) from={START * 1e9:.3f}n to={stop * 1e9:.3f}n
.endc
"""


def clock_duty(folder, vdd):
    table = spice.load_table(folder / "clock.txt", ["ck"])
    keep = table["time"] > START + SETTLE * BIT
    return wave.duty_cycle(table["time"][keep], table["ck"][keep], 0.5 * vdd)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def power_mw(values, corner):
    return 1e3 * (-values["ivcc"] * corner["vcc"] - values["ivdd"] * corner["vdd"])


PICKS = {"errors": "max", "bits": "min", "delay_ps": "max", "duty_pct": "duty",
         "power_mw": "max", "clock_power_mw": "max"}


def end_name(temp):
    return ends.end_name(temp, spice.TEMP_MID)


def simulate(bits, temp, corner):
    name = end_name(temp)
    folder, log = spice.run(f"c2c_data_{name}", data_deck(bits), temp=temp)
    data_values = spice.measures(log)
    table = spice.load_table(folder / "data.txt", ["out"])
    errors, count, delay = measure.data_errors(bits, table, corner["vdd"],
                                               START, BIT, EDGE, LEAD_BITS)

    loads = pins.deser_loads(f"c2c_pins_{name}", temp, corner["vdd"])
    folder, log = spice.run(f"c2c_clock_{name}", clock_deck(loads), temp=temp)
    clock_values = spice.measures(log)
    return {
        "errors": errors,
        "bits": count,
        "delay_ps": 1e12 * delay,
        "duty_pct": clock_duty(folder, corner["vdd"]),
        "power_mw": power_mw(data_values, corner),
        "clock_power_mw": power_mw(clock_values, corner),
    }


def main():
    corner = spice.corner()
    bits = np.concatenate([prbs.preamble(LEAD_BITS), prbs.prbs7(PRBS_BITS)])
    temps = [corner["temp"]]
    if spice.other_end(corner["temp"]) is not None:
        temps.append(spice.other_end(corner["temp"]))
    runs = {temp: simulate(bits, temp, corner) for temp in temps}

    figures = ends.worst(runs, PICKS)
    if len(runs) > 1:
        for temp, run in runs.items():
            for key in ("errors", "delay_ps", "duty_pct"):
                figures[f"{key}_{end_name(temp)}"] = run[key]
    figures["cpu_s"] = spice.cpu_seconds()
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"c2c bench failed: {error}", file=sys.stderr)
        sys.exit(1)
