# ============================================================================
# fanburst/plots.py : eye plots and the training trace
# ============================================================================
import argparse
import re
from pathlib import Path

import numpy as np

from fanburst import lane, link, model, spice

COLUMNS = ["ctle_outp", "ctle_outn"]


def lane_eye(folder, target, title):
    """Two-UI overlay of the transistor CTLE output over the counted bits,
    with the model's prediction for the same bits."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    log = (folder / "command.log").read_text()
    match = re.search(r"^ctle_code = (\d+)", log, re.MULTILINE)
    if not match:
        raise ValueError(f"{folder}: no ctle_code in command.log")
    code = int(match.group(1))
    char = model.load(folder / "characterisation.json")
    run_folder = _lane_run(folder, log)
    table = spice.load_table(run_folder / "lane.dat", _lane_columns(run_folder))
    arrival = model.arrival(char, code, at_sampler=True)
    run = lane.plan(arrival)
    bits = lane.pattern(run)
    count = run.first + run.counted
    starts = model.period_starts(char, code, count, run.first, at_sampler=False)
    predicted = model.predict(char, code, bits[:count])

    figure, axes = plt.subplots(figsize=(6, 3.6))
    grid = np.linspace(0, 2 * lane.UI, 201)
    for start in starts[:-1]:
        wave = np.interp(start + grid, table["time"], table["ctle_outp"] - table["ctle_outn"])
        axes.plot(grid * 1e12, wave * 1e3, color="tab:blue", alpha=0.25, linewidth=0.8)
        wave = np.interp(start + grid, predicted.time, predicted.ctle)
        axes.plot(grid * 1e12, wave * 1e3, color="tab:orange", alpha=0.15, linewidth=0.8)
    axes.plot([], [], color="tab:blue", label="transistors")
    axes.plot([], [], color="tab:orange", label="model")
    axes.set_xlabel("time within two UI (ps)")
    axes.set_ylabel("CTLE output (mV, differential)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def _lane_run(folder, log):
    """Folder of the lane attempt that ran (lane, lane_1, ...)."""
    match = re.search(r"^lane_attempt = (\d+)$", log, re.MULTILINE)
    if not match:
        raise ValueError(f"{folder}: no lane_attempt in command.log")
    attempt = int(match.group(1))
    return Path(folder) / ("lane" if attempt == 0 else f"lane_{attempt}")


def _lane_columns(run_folder):
    run_folder = Path(run_folder)
    deck = (run_folder / f"{run_folder.name}.sp").read_text()
    match = re.search(r"^wrdata lane\.dat (.+)$", deck, re.MULTILINE)
    if not match:
        raise ValueError(f"{run_folder}: the lane deck writes no lane.dat")
    return [name[2:-1] for name in match.group(1).split()]


# ----------------------------------------------------------------------------
# Training trace
# ----------------------------------------------------------------------------

TRACE_SEED  = 5
TRACE_START = 2.3         # UI
TRACE_PPM   = 100.0
TRACE_RUN   = 3072        # UI


def burst_trace(char, seed=TRACE_SEED, start_phase_ui=TRACE_START, ppm=TRACE_PPM, offset_v=17e-3):
    """One burst on the long channel through the logic's twin, word by word."""
    code, _ = model.choose_ctle(char)
    bits, repeat = link.burst_bits()
    item = link.Link(char, "long", code, bits, seed=seed, ppm=ppm, start_phase_ui=start_phase_ui,
                     offset_v=offset_v, repeat=repeat)
    result = link.run_burst(item, code, hold_ui=TRACE_RUN, run_ui=TRACE_RUN, trace=True)
    if not result.trace:
        raise ValueError("the burst left no trace")
    return code, result


def training_trace(characterisation, target, title):
    """Interpolator code c and data phase against UI for one burst."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    char = model.load(characterisation)
    code, result = burst_trace(char)
    ui, c, phase = (np.array(column) for column in zip(*result.trace))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    # c is shown unwrapped, so that a move across code 0 reads as the step it is
    top.step(ui, np.unwrap(c, period=link.CODES), where="post", color="tab:blue", linewidth=1.0)
    top.set_ylabel("code c (unwrapped)")
    bottom.plot(ui, phase, color="tab:orange", linewidth=1.0)
    bottom.axhspan(-link.PHASE_LIMIT, link.PHASE_LIMIT, color="tab:green", alpha=0.12)
    bottom.set_ylabel("data phase (UI)")
    bottom.set_xlabel("UI from the burst's first bit at the samplers")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
        if result.locked:
            axes.axvline(result.lock_ui, color="gray", linestyle="--", linewidth=0.8)
    top.set_title(f"{title}, CTLE code {code}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fanburst.plots")
    parser.add_argument("folder", help="a lane run folder, such as build/signoff/fanburst/spec/lane/tt, "
                                       "or with --trace a long-channel characterisation JSON")
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("--title", default=None)
    parser.add_argument("--trace", action="store_true", help="draw the training trace of one burst")
    args = parser.parse_args(argv)
    if args.trace:
        result = training_trace(args.folder, args.target, args.title or "Training, long channel (model)")
        print(f"lock_ui = {result.lock_ui:g}")
    else:
        lane_eye(args.folder, args.target, args.title or "CTLE output eye, lane run")
    print(f"wrote {args.target}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
