#!/usr/bin/env python3
# ============================================================================
# benches/deser.py : CMOS 1:4 deserialiser cell at 1.25 Gb/s
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from fanburst import measure, prbs, spice, stimulus  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
BIT         = 800e-12
EDGE        = 40e-12
SWING       = 0.25           # V per side, the low end of the CML data level
SOURCE      = 500            # ohm per side, a demux load resistor
START       = 0.4e-9
LEAD_BITS   = 8
PRBS_BITS   = 152
SKIP_WORDS  = 3              # words read before the register has filled
MAX_LAG     = 24

# ----------------------------------------------------------------------------
# Loads of the other fifteen deser cells and the wiring
# ----------------------------------------------------------------------------
OTHER_CELLS  = 15
CK_PIN       = 3e-15         # pin charge over vdd at tt
WCK_PIN      = 2e-15
CLOCK_TRUNK  = 30e-15
CLOCK_BRANCH = 3e-15
WORD_TRUNK   = 30e-15
LOGIC_PIN    = 5e-15
DATA_WIRE    = 5e-15


def cml_source(name, plus, minus, levels, period):
    return stimulus.cml_source(name, plus, minus, levels, period, EDGE, START, SWING, SOURCE)


def deck(bits):
    stop = START + (len(bits) + 1) * BIT
    clock = [index % 2 for index in range(2 * len(bits) + 4)]
    return f"""
* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vcc    vcc    0      {{vcc}}
Vdd    vdd    0      {{vdd}}
Vdes   vdes   0      {{vdd}}
Vwclk  vwclk  0      {{vdd}}
Ibd    vcc    ibd    50u
Ibc    vcc    ibc    50u

* ----------------------------------------------------------------------------
* Stream and bit clock, the clock rising mid-bit
* ----------------------------------------------------------------------------
{cml_source("d", "dinp", "dinn", bits, BIT)}
{cml_source("c", "cinp", "cinn", clock, BIT / 2)}
Xdata  dinp dinn stream ibd vcc vdd 0 c2c
Xws    stream 0      cparasitic c={DATA_WIRE}
Xclock cinp cinn bitclk ibc vcc vdd 0 c2c
Xwc    bitclk 0      cparasitic c={CLOCK_TRUNK + (OTHER_CELLS + 1) * CLOCK_BRANCH + OTHER_CELLS * CK_PIN}

* ----------------------------------------------------------------------------
* Word clock and deser
* ----------------------------------------------------------------------------
Xwclk  bitclk wordclk vwclk 0 wclk
Xww    wordclk 0     cparasitic c={WORD_TRUNK + LOGIC_PIN + OTHER_CELLS * WCK_PIN}
Xdut   stream bitclk wordclk q0 q1 q2 q3 vdes 0 deser
Xwq0   q0     0      cparasitic c={LOGIC_PIN}
Xwq1   q1     0      cparasitic c={LOGIC_PIN}
Xwq2   q2     0      cparasitic c={LOGIC_PIN}
Xwq3   q3     0      cparasitic c={LOGIC_PIN}

.tran 20p {stop * 1e9:.3f}n
.control
run
wrdata deser.txt v(wordclk) v(q0) v(q1) v(q2) v(q3)
meas tran ides avg i(Vdes) from={START * 1e9:.3f}n to={stop * 1e9:.3f}n
meas tran iwclk avg i(Vwclk) from={START * 1e9:.3f}n to={stop * 1e9:.3f}n
.endc
"""


def main():
    corner = spice.corner()
    bits = np.concatenate([prbs.preamble(LEAD_BITS), prbs.prbs7(PRBS_BITS)])
    folder, log = spice.run("deser", deck(bits))
    values = spice.measures(log)

    # q0 holds the earliest bit of each word
    table = spice.load_table(folder / "deser.txt", ["wck", "q0", "q1", "q2", "q3"])
    stream = measure.read_words(table, corner["vdd"], BIT, SKIP_WORDS).ravel()
    errors, count, _ = prbs.compare(bits, stream, MAX_LAG)

    spice.report({
        "errors": errors,
        "bits": count,
        "power_mw": -1e3 * values["ides"] * corner["vdd"],
        "wclk_power_mw": -1e3 * values["iwclk"] * corner["vdd"],
        "cpu_s": spice.cpu_seconds(),
    })


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"deser bench failed: {error}", file=sys.stderr)
        sys.exit(1)
