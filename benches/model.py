#!/usr/bin/env python3
# ============================================================================
# benches/model.py : link model rows from block runs at the corner
# ============================================================================
import argparse
import json
import sys
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fanburst import characterise, lane, link, loop, model, spice, thermal  # noqa: E402

PHASE0       = lane.CLOCK_EDGE / 2
CHANNELS     = {"short": "channel_short", "long": "channel_long", "20db": "channel_20db"}

STARTS       = 1000
LOCK_PPM     = 100.0
TRACK_PPM    = 200.0
TRACK_BITS   = 100_000
STRETCH_BITS = 20_000

# Three sigma of the CTLE and LA input offset, from the laff bench's
# mismatch spread before the repair of the LA's offset.
OFFSET_V     = 17e-3


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def characterisation(corner, figures):
    """One characterisation a channel, and the clock path's drift."""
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
                    "sampler_offset_s": 0.0, "clock_delay_s": delays}
             for name, front in fronts.items()}
    return chars, temperature, supply


# ----------------------------------------------------------------------------
# Loop runs
# ----------------------------------------------------------------------------

def lock_rows(chars, codes, figures, starts=STARTS):
    failures = 0
    for seed, name in enumerate(("short", "long"), start=1):
        results = link.lock_starts(chars[name], name, codes[name], starts, OFFSET_V,
                                   seed=seed, ppm=LOCK_PPM)
        missed = [result for result in results if not result.good]
        failures += len(missed)
        figures[f"lock_ui_{name}"] = max(result.lock_ui for result in results)
        figures[f"lock_starts_{name}"] = len(results)
        figures[f"lock_failures_{name}"] = len(missed)
        figures[f"lock_timeouts_{name}"] = sum(result.timed_out for result in results)
        locked = [abs(result.phase_ui) for result in results if result.locked]
        figures[f"lock_phase_ui_{name}"] = max(locked) if locked else 1.0
        figures[f"lock_errors_{name}"] = sum(result.errors for result in results)
    figures["lock_failures"] = failures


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
