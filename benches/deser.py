#!/usr/bin/env python3
# ============================================================================
# benches/deser.py : CMOS 1:4 deserialiser cell at 1.25 Gb/s
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from fanburst import ends, interpolator, lane, pins, prbs, spice, stimulus, wave, word_timing  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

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

# ----------------------------------------------------------------------------
# Interpolator code retiming banks on the word clock
# ----------------------------------------------------------------------------
# The four banks are carried whole, so the word clock sees their clock
# inputs as in the slice, Miller charge included. Their codes are held,
# each pin at a static level behind a logic output, and each output drives
# the interpolator's own pin filters, cut from its schematic.
BANKS        = 4
BANK_CODE    = 16            # loop code, so the held pins sit at both levels
CODE_SOURCE  = 100           # ohm, a CMOS output of the logic
CODE_PINS    = ("s0", "s1", "w0", "w1", "w2", "w3", "w4")
PIN_WINDOW   = (-0.2e-9, 1.2e-9)   # around each word clock rise


def pin_filters(text, cell="pi"):
    """Subcircuit pi_pins (s0 s1 w0..w4 vss) holding the rppd of each code
    pin's filter in cell and the cap_cmim on its far end."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise spice.SimulationError(f"the netlist holds {len(heads)} subcircuits {cell}")
    body = []
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        tokens = line.split("$")[0].split()
        if tokens and tokens[0][0] in "Xx":
            body.append(tokens)
    else:
        raise spice.SimulationError(f"subcircuit {cell} has no .ends")

    resistors = [tokens for tokens in body if "rppd" in tokens and tokens[1] in CODE_PINS]
    far = {tokens[2] for tokens in resistors}
    caps = [tokens for tokens in body if "cap_cmim" in tokens and tokens[1] in far]
    for pin in CODE_PINS:
        if not any(tokens[1] == pin for tokens in resistors):
            raise spice.SimulationError(f"code pin {pin} of {cell} has no rppd filter")
    if {tokens[1] for tokens in caps} != far:
        raise spice.SimulationError(f"a code pin filter of {cell} has no cap_cmim")
    return "\n".join([f".subckt pi_pins {' '.join(CODE_PINS)} vss",
                      *(" ".join(tokens) for tokens in resistors + caps), ".ends pi_pins"])


def retime_banks():
    """Deck lines of the four banks, their held codes and their loads,
    with every clock input on wck_banks."""
    codes = lane.pi_codes(BANK_CODE)
    lines = [pin_filters((ROOT / "cells" / "pi.sp").read_text())]
    for index, (name, code) in enumerate(codes.items()):
        levels = interpolator.switches(code).bits
        for pin in CODE_PINS:
            lines += [f"Vb{index}{pin} lb{index}{pin} 0 {{vdd*{levels[pin]}}}",
                      f"Rb{index}{pin} lb{index}{pin} db{index}{pin} {CODE_SOURCE}"]
        inputs = " ".join(f"db{index}{pin}" for pin in CODE_PINS)
        outputs = " ".join(f"b{index}{pin}" for pin in CODE_PINS)
        lines += [f"Xret{index} {inputs} wck_banks {outputs} vret 0 pi_ret   $ {name}, code {code}",
                  f"Xpins{index} {outputs} 0 pi_pins"]
    return "\n".join(lines)


def pin_capacitance(time, current, rising, vdd):
    """Mean charge the banks' clock inputs take over each word clock rise,
    per bank and per volt."""
    charges = []
    for edge in rising:
        start, stop = edge + PIN_WINDOW[0], edge + PIN_WINDOW[1]
        if start < time[0] or stop > time[-1]:
            continue
        inside = (time > start) & (time < stop)
        points = np.r_[start, time[inside], stop]
        values = np.interp(points, time, current)
        charges.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))))
    if not charges:
        raise spice.SimulationError("no word clock rise lies inside the run for the pin charge")
    return float(np.mean(charges)) / (BANKS * vdd)


def cml_source(name, plus, minus, levels, period):
    return stimulus.cml_source(name, plus, minus, levels, period, EDGE, START, SWING, SOURCE)


# ----------------------------------------------------------------------------
# Stream deck
# ----------------------------------------------------------------------------

def deck(bits, loads):
    stop = START + (len(bits) + 1) * BIT
    clock = [index % 2 for index in range(2 * len(bits) + 4)]
    clock_net = CLOCK_TRUNK + (OTHER_CELLS + 1) * CLOCK_BRANCH + OTHER_CELLS * loads["ck"]
    branches = OTHER_CELLS + 1 + BANKS
    word_net = WORD_TRUNK + LOGIC_PIN + branches * WORD_BRANCH + OTHER_CELLS * loads["wck"]
    return f"""
* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vcc    vcc    0      {{vcc}}
Vdd    vdd    0      {{vdd}}
Vdes   vdes   0      {{vdd}}
Vwclk  vwclk  0      {{vdd}}
Vret   vret   0      {{vdd}}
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

* ----------------------------------------------------------------------------
* Retiming banks, clock inputs through an ammeter
* ----------------------------------------------------------------------------
Vbanks wordclk wck_banks 0
{retime_banks()}

.tran 20p {stop * 1e9:.3f}n 0 {MAX_STEP * 1e12:g}p
.control
run
wrdata deser.txt v(wordclk) v(q0) v(q1) v(q2) v(q3) v(xdut.ckd) v(xdut.en) i(Vbanks)
meas tran ides avg i(Vdes) from={START * 1e9:.3f}n to={stop * 1e9:.3f}n
meas tran iwclk avg i(Vwclk) from={START * 1e9:.3f}n to={stop * 1e9:.3f}n
meas tran iret avg i(Vret) from={START * 1e9:.3f}n to={stop * 1e9:.3f}n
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
    table = spice.load_table(folder / "deser.txt", ["wck", "q0", "q1", "q2", "q3", "ckd", "en", "ibanks"])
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

    # from the word clock's root, the wclk output, with the full load on it
    delays = word_timing.output_delays(rising, changes)
    bank_pin = pin_capacitance(time, table["ibanks"], rising, vdd)
    margins = {"rising": word_timing.capture_margins(rising, changes),
               "falling": word_timing.capture_margins(falling, changes)}
    return {"values": values, "table": table, "rising": rising, "falling": falling,
            "loads": loads, "counts": counts, "changes_per_word": changes_per_word,
            "delays": delays, "margins": margins, "internal": internal, "bank_pin": bank_pin}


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
         "ck_pin_ff": "max", "wck_pin_ff": "max", "retime_pin_ff": "max",
         "retime_power_mw": "max"}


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
            "retime_pin_ff": 1e15 * run["bank_pin"],
            "retime_power_mw": -1e3 * run["values"]["iret"] * vdd,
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
