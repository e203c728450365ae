#!/usr/bin/env python3
# ============================================================================
# benches/c2c.py : CML-to-CMOS converter, data errors and clock duty
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from fanburst import measure, prbs, spice, stimulus, wave  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
BIT          = 800e-12
EDGE         = 40e-12
SWING        = 0.25          # V per side, the low end of the CML data level
SOURCE       = 500           # ohm per side, a demux load resistor
START        = 0.4e-9
LEAD_BITS    = 8
PRBS_BITS    = 136
CLOCK_CYCLES = 6
SETTLE       = 2             # clock periods left out of the duty cycle
BENCH_EDGE   = 50e-12

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------
DESER_COUNT  = 16
CLOCK_TRUNK  = 30e-15
CLOCK_BRANCH = 3e-15
WORD_TRUNK   = 30e-15
LOGIC_PIN    = 5e-15
DATA_WIRE    = 5e-15


def cml_source(name, plus, minus, levels, period):
    return stimulus.cml_source(name, plus, minus, levels, period, EDGE, START, SWING, SOURCE)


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
    clock_points = stimulus.levels_pwl(clock, BIT / 2, BENCH_EDGE, START, "{vdd}", "0")
    return supplies() + f"""
* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
{cml_source("d", "inp", "inn", bits, BIT)}
* bench clock for the loading deser, rising mid-bit
Vck    cks    0      PWL({clock_points})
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

def clock_deck():
    stop = START + (CLOCK_CYCLES + 0.5) * BIT
    levels = [index % 2 for index in range(2 * CLOCK_CYCLES + 2)]
    lines = [f"Xdes{index:<2} 0 ck wck dq{index}_0 dq{index}_1 dq{index}_2 dq{index}_3 vdd 0 deser\n"
             f"Xwb{index:<3} ck 0 cparasitic c={CLOCK_BRANCH}"
             for index in range(DESER_COUNT)]
    return supplies() + f"""
* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
{cml_source("c", "inp", "inn", levels, BIT / 2)}

* ----------------------------------------------------------------------------
* Converter, word clock and sixteen deser clock pins
* ----------------------------------------------------------------------------
Xdut   inp inn ck ibias vcdut vdut 0 c2c
Xwt    ck     0      cparasitic c={CLOCK_TRUNK}
Xwclk  ck wck vdd 0 wclk
Xww    wck    0      cparasitic c={WORD_TRUNK + LOGIC_PIN}
""" + "\n".join(lines) + f"""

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


def main():
    corner = spice.corner()
    bits = np.concatenate([prbs.preamble(LEAD_BITS), prbs.prbs7(PRBS_BITS)])

    folder, log = spice.run("c2c_data", data_deck(bits))
    data_values = spice.measures(log)
    table = spice.load_table(folder / "data.txt", ["out"])
    errors, count, delay = measure.data_errors(bits, table, corner["vdd"],
                                               START, BIT, EDGE, LEAD_BITS)

    folder, log = spice.run("c2c_clock", clock_deck())
    clock_values = spice.measures(log)
    duty = clock_duty(folder, corner["vdd"])

    spice.report({
        "errors": errors,
        "bits": count,
        "delay_ps": 1e12 * delay,
        "duty_pct": duty,
        "power_mw": power_mw(data_values, corner),
        "clock_power_mw": power_mw(clock_values, corner),
        "cpu_s": spice.cpu_seconds(),
    })


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"c2c bench failed: {error}", file=sys.stderr)
        sys.exit(1)
