#!/usr/bin/env python3
# ============================================================================
# benches/deser.py : CMOS 1:4 deserialiser cell at 1.25 Gb/s
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from fanburst import ends, pins, prbs, spice, stimulus, wave, word_timing  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
BIT         = 800e-12
EDGE        = 40e-12
SWING       = 0.25           # V per side, the low end of the CML data level
SOURCE      = 500            # ohm per side, a demux load resistor
START       = 0.4e-9
LEAD_BITS   = 8
PRBS_BITS   = 56
SKIP_WORDS  = 3              # words read before the register has filled
MAX_LAG     = 24
MAX_STEP    = 50e-12

# ----------------------------------------------------------------------------
# Loads of the other fifteen deser cells and the wiring
# ----------------------------------------------------------------------------
# The other cells' ck and wck pins are their charge measured at each corner
# and temperature (fanburst.pins), since both pins are plain gates.
OTHER_CELLS  = 15
CLOCK_TRUNK  = 30e-15
CLOCK_BRANCH = 3e-15
WORD_TRUNK   = 30e-15
WORD_BRANCH  = 2e-15
LOGIC_PIN    = 5e-15
DATA_WIRE    = 5e-15


def cml_source(name, plus, minus, levels, period):
    return stimulus.cml_source(name, plus, minus, levels, period, EDGE, START, SWING, SOURCE)


# ----------------------------------------------------------------------------
# Stream deck
# ----------------------------------------------------------------------------

def deck(bits, loads):
    stop = START + (len(bits) + 1) * BIT
    clock = [index % 2 for index in range(2 * len(bits) + 4)]
    clock_net = CLOCK_TRUNK + (OTHER_CELLS + 1) * CLOCK_BRANCH + OTHER_CELLS * loads["ck"]
    word_net = WORD_TRUNK + LOGIC_PIN + (OTHER_CELLS + 1) * WORD_BRANCH + OTHER_CELLS * loads["wck"]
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
Xwc    bitclk 0      cparasitic c={clock_net:.4g}

* ----------------------------------------------------------------------------
* Word clock and deser
* ----------------------------------------------------------------------------
Xwclk  bitclk wordclk vwclk 0 wclk
Xww    wordclk 0     cparasitic c={word_net:.4g}
Xdut   stream bitclk wordclk q0 q1 q2 q3 vdes 0 deser
Xwq0   q0     0      cparasitic c={LOGIC_PIN}
Xwq1   q1     0      cparasitic c={LOGIC_PIN}
Xwq2   q2     0      cparasitic c={LOGIC_PIN}
Xwq3   q3     0      cparasitic c={LOGIC_PIN}

.tran 20p {stop * 1e9:.3f}n 0 {MAX_STEP * 1e12:g}p
.control
run
wrdata deser.txt v(wordclk) v(q0) v(q1) v(q2) v(q3) v(xdut.ckd) v(xdut.en)
meas tran ides avg i(Vdes) from={START * 1e9:.3f}n to={stop * 1e9:.3f}n
meas tran iwclk avg i(Vwclk) from={START * 1e9:.3f}n to={stop * 1e9:.3f}n
.endc
"""


# ----------------------------------------------------------------------------
# One temperature
# ----------------------------------------------------------------------------

def end_name(temp):
    return ends.end_name(temp, spice.TEMP_MID)


def simulate(bits, temp, vdd):
    loads = pins.deser_loads(f"deser_pins_{end_name(temp)}", temp, vdd)
    folder, log = spice.run(f"deser_{end_name(temp)}", deck(bits, loads), temp=temp)
    values = spice.measures(log)
    table = spice.load_table(folder / "deser.txt", ["wck", "q0", "q1", "q2", "q3", "ckd", "en"])
    time = table["time"]
    level = 0.5 * vdd

    rising = wave.crossings(time, table["wck"], level, +1)
    falling = wave.crossings(time, table["wck"], level, -1)
    if rising.size < SKIP_WORDS + 8:
        raise spice.SimulationError(f"only {rising.size} word clock edges")
    if np.any(np.abs(np.diff(rising) - 4 * BIT) > 0.1 * BIT):
        raise spice.SimulationError("word clock is not a quarter of the bit clock")
    settled = rising[SKIP_WORDS]
    rising, falling = rising[rising >= settled], falling[falling >= settled]
    outputs = [wave.crossings(time, table[f"q{index}"], level) for index in range(4)]
    outputs = [changes[changes > settled] for changes in outputs]
    changes = word_timing.merged_changes(*outputs)

    # parallel loads, counted at the cell's own clock
    clock = wave.crossings(time, table["ckd"], level, +1)
    loads_at = word_timing.load_instants(clock, time, table["en"], level)
    counts = word_timing.count_per_word(rising, loads_at)
    changes_per_word = max(int(word_timing.count_per_word(rising, changes_of).max())
                           for changes_of in outputs if changes_of.size)

    # the cell's own flops: word clock into wa, and the load enable
    word_changes = wave.crossings(time, table["wck"], level)
    enable_changes = wave.crossings(time, table["en"], level)
    internal = {"wck": word_timing.capture_margins(clock, word_changes[word_changes > settled]),
                "enable": word_timing.capture_margins(clock, enable_changes)}

    delays = word_timing.output_delays(rising, changes)
    margins = {"rising": word_timing.capture_margins(rising, changes),
               "falling": word_timing.capture_margins(falling, changes)}
    return {"values": values, "table": table, "rising": rising, "falling": falling,
            "loads": loads, "counts": counts, "changes_per_word": changes_per_word,
            "delays": delays, "margins": margins, "internal": internal}


def stream_errors(bits, run, edge, vdd):
    # q0 holds the earliest bit of each word
    edges = run[edge]
    table = run["table"]
    words = [wave.sample(table["time"], table[f"q{index}"], edges, 0.5 * vdd)
             for index in range(4)]
    received = np.stack(words, axis=1).ravel()
    errors, count, _ = prbs.compare(bits, received, MAX_LAG)
    return errors, count


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# worst of the two temperature ends
PICKS = {"errors": "max", "bits": "min", "out_delay_min_ns": "min", "out_delay_max_ns": "max",
         "setup_ns": "min", "hold_ns": "min", "wck_setup_ns": "min", "wck_hold_ns": "min",
         "enable_setup_ns": "min", "enable_hold_ns": "min", "loads_min": "min",
         "loads_max": "max", "changes_max": "max", "power_mw": "max", "wclk_power_mw": "max",
         "ck_pin_ff": "max", "wck_pin_ff": "max"}


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    bits = np.concatenate([prbs.preamble(LEAD_BITS), prbs.prbs7(PRBS_BITS)])
    temps = [corner["temp"]]
    if spice.other_end(corner["temp"]) is not None:
        temps.append(spice.other_end(corner["temp"]))
    runs = {temp: simulate(bits, temp, vdd) for temp in temps}

    # one capture edge for the logic, chosen on the worst margins of both ends
    worst_margins = {edge: (min(run["margins"][edge][0] for run in runs.values()),
                            min(run["margins"][edge][1] for run in runs.values()))
                     for edge in ("rising", "falling")}
    edge = word_timing.best_capture(worst_margins)

    per_end = {}
    for temp, run in runs.items():
        errors, count = stream_errors(bits, run, edge, vdd)
        per_end[temp] = {
            "errors": errors,
            "bits": count,
            "out_delay_min_ns": 1e9 * float(run["delays"].min()),
            "out_delay_max_ns": 1e9 * float(run["delays"].max()),
            "setup_ns": 1e9 * run["margins"][edge][0],
            "hold_ns": 1e9 * run["margins"][edge][1],
            "wck_setup_ns": 1e9 * run["internal"]["wck"][0],
            "wck_hold_ns": 1e9 * run["internal"]["wck"][1],
            "enable_setup_ns": 1e9 * run["internal"]["enable"][0],
            "enable_hold_ns": 1e9 * run["internal"]["enable"][1],
            "loads_min": int(run["counts"].min()),
            "loads_max": int(run["counts"].max()),
            "changes_max": run["changes_per_word"],
            "power_mw": -1e3 * run["values"]["ides"] * vdd,
            "wclk_power_mw": -1e3 * run["values"]["iwclk"] * vdd,
            "ck_pin_ff": 1e15 * run["loads"]["ck"],
            "wck_pin_ff": 1e15 * run["loads"]["wck"],
        }
    figures = ends.worst(per_end, PICKS)
    figures["capture_rising"] = int(edge == "rising")
    if len(runs) > 1:
        for temp, values in per_end.items():
            for key in ("errors", "out_delay_min_ns", "out_delay_max_ns", "setup_ns", "hold_ns",
                        "loads_min", "loads_max"):
                figures[f"{key}_{end_name(temp)}"] = values[key]
    figures["cpu_s"] = spice.cpu_seconds()
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"deser bench failed: {error}", file=sys.stderr)
        sys.exit(1)
