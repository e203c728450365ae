#!/usr/bin/env python3
# ============================================================================
# benches/model.py : link model rows from block runs at the corner
# ============================================================================
import argparse
import itertools
import json
import sys
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fanburst import characterise, lane, link, loop, model, spice, thermal  # noqa: E402

PHASE0       = lane.CLOCK_EDGE / 2
CHANNELS     = {"short": "channel_short", "long": "channel_long", "20db": "channel_20db"}

STARTS       = 1000
LOCK_PPM     = 100.0
SETTING_RUNS = 1280
SETTING_MIN  = 16
TRACK_PPM    = 200.0
TRACK_BITS   = 100_000
STRETCH_BITS = 20_000

# The lock rows run all STARTS starts a channel at the reset setting. The
# other stored settings share SETTING_RUNS starts a channel evenly, at least
# SETTING_MIN each, picked from the reset run by hardest(). The registers
# now store one setting only, so no other setting runs.

# The logic launches a code on the word clock's rise and the retiming bank
# takes it on the fall, half a word later.
LAUNCH_S     = characterise.BANK_WORD / 2

# Three sigma of the CTLE and LA input offset, from the laff bench's
# mismatch spread before the repair of the LA's offset.
OFFSET_V     = 17e-3


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def characterisation(corner, figures):
    """One characterisation a channel, with the code retiming bank's delay,
    and the clock path's drift."""
    thermal.state()
    start = spice.cpu_seconds()
    rising, falling = characterise.bank_delay()
    bank = max(rising, falling)
    figures["cpu_bank_s"] = spice.cpu_seconds() - start
    figures["bank_rise_ps"] = 1e12 * rising
    figures["bank_fall_ps"] = 1e12 * falling
    figures["bank_delay_ps"] = 1e12 * bank
    figures["code_delay_ps"] = 1e12 * (LAUNCH_S + bank)

    loads = characterise.pin_loads()
    fronts = {name: characterise.front_end(loads, net) for name, net in CHANNELS.items()}
    delays = characterise.clock_delays(PHASE0)
    figures["cpu_characterise_s"] = spice.cpu_seconds()

    temperature, supply, drift = characterise.clock_drift(PHASE0)
    figures.update(drift)
    figures["drift_temperature_ps"] = 1e12 * temperature
    figures["drift_supply_ps"] = 1e12 * supply
    figures["cpu_drift_s"] = spice.cpu_seconds() - figures["cpu_characterise_s"]

    # The sampler's decision instant is common to the data and edge samplers,
    # so the loop absorbs it and no row here depends on it. Its run is left
    # to the lane, to save a minute a corner.
    chars = {name: {"corner": corner, "ctle": front["ctle"], "la": front["la"],
                    "sampler_offset_s": 0.0, "clock_delay_s": delays,
                    "code_delay_s": LAUNCH_S + bank}
             for name, front in fronts.items()}
    return chars, temperature, supply


# ----------------------------------------------------------------------------
# Register settings
# ----------------------------------------------------------------------------

SETTING_FIELDS = ("decimation", "settle")


def stored_values(name):
    """Distinct values that the register field stores over every write.

    A value that the twin's clamp refuses is left out, so the set follows
    the register as the logic defines it.
    """
    values = set()
    for value in range(1 << loop.FIELDS[name][2]):
        try:
            values.add(loop.clamp(name, value))
        except loop.LoopError:
            continue
    if not values:
        raise ValueError(f"the register {name} stores no value")
    return sorted(values)


def settings():
    """Every pair of stored decimation and settle values, the reset pair first."""
    reset = loop.Registers()
    first = {name: getattr(reset, name) for name in SETTING_FIELDS}
    table = [dict(zip(SETTING_FIELDS, pair))
             for pair in itertools.product(*(stored_values(name) for name in SETTING_FIELDS))]
    if first not in table:
        raise ValueError(f"the reset setting {first} is not one the registers store")
    return [first, *(setting for setting in table if setting != first)]


def label(setting):
    return f"d{setting['decimation']}_s{setting['settle']}"


def setting_starts(settings_count, starts):
    """Starts a channel at each setting other than the reset one."""
    if settings_count < 2:
        return 0
    return min(starts, max(SETTING_MIN, SETTING_RUNS // (settings_count - 1)))


# ----------------------------------------------------------------------------
# Loop runs
# ----------------------------------------------------------------------------

def hardest(results, count, seed):
    """Indices of count starts of the reset run for the other settings.

    Half are the starts that failed or locked last (those that take the
    16-code move), a quarter the ones farthest from eye centre after lock,
    and the rest are drawn at random with a fixed seed.
    """
    count = min(count, len(results))
    order = sorted(range(len(results)),
                   key=lambda index: (results[index].good, -results[index].lock_ui, index))
    chosen = order[:count // 2]
    rest = sorted(set(range(len(results))) - set(chosen),
                  key=lambda index: (-abs(results[index].phase_ui), index))
    chosen += rest[:count // 4]
    rest = sorted(rest[count // 4:])
    rng = np.random.default_rng(seed)
    chosen += [int(index) for index in rng.choice(rest, count - len(chosen), replace=False)]
    return sorted(chosen)


def start_bursts(char, channel, ctle_code, starts, indices, seed, registers):
    """The bursts of link.lock_starts for starts and seed, at the given
    start indices only, with registers written."""
    rng = np.random.default_rng(seed)
    phases = rng.uniform(0.0, 4.0, starts)
    bits, repeat = link.burst_bits()
    results = []
    for index in indices:
        sign_ppm = 1.0 if index < starts / 2 else -1.0
        sign_offset = 1.0 if index % 2 == 0 else -1.0
        burst = link.Link(char, channel, ctle_code, bits, seed=seed * 100003 + index,
                          ppm=sign_ppm * LOCK_PPM, start_phase_ui=float(phases[index]),
                          offset_v=sign_offset * OFFSET_V, repeat=repeat)
        results.append(link.run_burst(burst, ctle_code, registers=registers))
    return results


def lock_rows(chars, codes, figures, starts=STARTS, table=None):
    """Lock rows at every register setting, each row the worst over them.

    The reset setting runs every start, and each other setting the starts
    that hardest() picks from the reset run.
    """
    table = table or settings()
    count = setting_starts(len(table), starts)
    values = {name: sorted({setting[name] for setting in table}) for name in SETTING_FIELDS}
    print(f"lock rows: {starts} starts a channel at the reset setting {label(table[0])}, and {count} a "
          f"channel at each of the {len(table) - 1} others (decimation {values['decimation']}, "
          f"settle {values['settle']}): the {count // 2} that failed or locked last at reset, the "
          f"{count // 4} farthest from eye centre after lock and {count - count // 2 - count // 4} "
          f"drawn at random")
    figures["lock_settings"] = len(table)
    figures["lock_starts_setting"] = count

    runs = {label(setting): {} for setting in table}
    for seed, name in enumerate(("short", "long"), start=1):
        results = link.lock_starts(chars[name], name, codes[name], starts, OFFSET_V,
                                   seed=seed, ppm=LOCK_PPM, registers=table[0])
        figures[f"lock_starts_{name}"] = len(results)
        runs[label(table[0])][name] = results
        chosen = hardest(results, count, seed)
        for setting in table[1:]:
            runs[label(setting)][name] = start_bursts(chars[name], name, codes[name], starts,
                                                      chosen, seed, setting)

    rows, worst, totals = {}, {}, {}
    for setting in table:
        key = label(setting)
        row = rows[key] = {"failures": 0, "phase": 0.0}
        for name, results in runs[key].items():
            locked = [abs(result.phase_ui) for result in results if result.locked]
            measured = {"lock_ui": max(result.lock_ui for result in results),
                        "lock_failures": sum(not result.good for result in results),
                        "lock_phase_ui": max(locked) if locked else 1.0}
            row[name] = measured["lock_ui"]
            row["failures"] += measured["lock_failures"]
            row["phase"] = max(row["phase"], measured["lock_phase_ui"])
            for item, value in measured.items():
                if f"{item}_{name}" not in worst or value > worst[f"{item}_{name}"][0]:
                    worst[f"{item}_{name}"] = (value, setting)
            for item in ("timed_out", "errors"):
                totals[f"{item}_{name}"] = totals.get(f"{item}_{name}", 0) + sum(
                    getattr(result, item) for result in results)

    # headline rows: the worst setting
    for item, (value, _) in worst.items():
        figures[item] = value
    figures["lock_failures"] = max(row["failures"] for row in rows.values())
    figures["lock_failures_total"] = sum(row["failures"] for row in rows.values())
    for name in ("short", "long"):
        setting = worst[f"lock_ui_{name}"][1]
        figures[f"lock_worst_decimation_{name}"] = setting["decimation"]
        figures[f"lock_worst_settle_{name}"] = setting["settle"]
        figures[f"lock_timeouts_{name}"] = totals[f"timed_out_{name}"]
        figures[f"lock_errors_{name}"] = totals[f"errors_{name}"]

    # each setting
    for key, row in rows.items():
        figures[f"lock_ui_short_{key}"] = row["short"]
        figures[f"lock_ui_long_{key}"] = row["long"]
        figures[f"lock_failures_{key}"] = row["failures"]
        figures[f"lock_phase_ui_{key}"] = row["phase"]


def track_rows(chars, codes, temperature, supply, figures, bits=TRACK_BITS):
    """Long channel at +200 and -200 ppm, with the temperature ramp over the
    whole run and the supply step half way."""
    span = (link.LOCK_RUN_UI + bits) * link.UI
    drift = link.Drift(ramp_delay_s=temperature, ramp_s=span, step_delay_s=supply, step_s=span / 2)
    worst = None
    for ppm in (TRACK_PPM, -TRACK_PPM):
        result = link.track(chars["long"], "long", codes["long"], ppm, drift, OFFSET_V, bits=bits)
        errors = result.errors if result.locked else bits
        phase = abs(result.phase_ui) if result.locked else 1.0
        label = "plus" if ppm > 0 else "minus"
        figures[f"track_phase_ui_{label}"] = phase
        figures[f"track_errors_{label}"] = errors
        run = (phase, errors, result.bits)
        worst = run if worst is None else (max(worst[0], phase), worst[1] + errors, min(worst[2], result.bits))
    figures["track_phase_ui"], figures["track_errors"], figures["track_bits"] = worst


def stretch_rows(chars, codes, figures):
    result = link.track(chars["20db"], "20db", codes["20db"], LOCK_PPM, None, OFFSET_V, bits=STRETCH_BITS)
    figures["errors_20db"] = result.errors if result.locked else STRETCH_BITS
    figures["bits_20db"] = result.bits
    figures["lock_ui_20db"] = result.lock_ui


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/model.py")
    parser.add_argument("--starts", type=int, default=STARTS, help="starts a channel, fewer for a trial")
    parser.add_argument("--track-bits", type=int, default=TRACK_BITS, help="bits tracked, fewer for a trial")
    args = parser.parse_args(argv)
    if args.starts < 2 or args.track_bits < 1000:
        raise SystemExit("a trial needs two starts and 1,000 tracked bits at least")
    ctx = spice.corner()
    figures = {}
    print(f"model estimate: random jitter {model.RJ_RMS_UI} UI rms and deterministic jitter "
          f"{model.DJ_PP_UI} UI pp beyond the channel, input offset {OFFSET_V * 1e3:g} mV")

    raw, temperature, supply = characterisation(ctx["name"], figures)
    chars = {}
    codes = {}
    for name, data in raw.items():
        (ctx["dir"] / f"characterisation_{name}.json").write_text(json.dumps(model.to_json(data)))
        chars[name] = model.characterisation(data)
        codes[name], eyes = model.choose_ctle(chars[name])
        figures[f"ctle_code_{name}"] = codes[name]
        for code, result in eyes.items():
            figures[f"model_eye_width_ui_{name}_c{code}"] = result.width_ui

    figures["rj_rms_ui"] = model.RJ_RMS_UI
    figures["dj_pp_ui"] = model.DJ_PP_UI
    figures["offset_mv"] = 1e3 * OFFSET_V
    figures["latency_words"] = loop.LATENCY_WORDS
    figures["path_words"] = link.PATH_WORDS
    figures["settle_needed_words"] = link.settle_words(loop.Loop)
    figures["settle_words"] = loop.Registers().settle

    start = spice.cpu_seconds()
    lock_rows(chars, codes, figures, args.starts)
    figures["cpu_lock_s"] = spice.cpu_seconds() - start
    track_rows(chars, codes, temperature, supply, figures, args.track_bits)
    stretch_rows(chars, codes, figures)
    figures["cpu_loop_s"] = spice.cpu_seconds() - start
    figures.update(thermal.figures())
    figures["cpu_s"] = spice.cpu_seconds()
    spice.report(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, lane.LaneError, link.LinkError, ValueError, KeyError, OSError) as error:
        traceback.print_exc()
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
