# ============================================================================
# fanburst/plots.py : eye plots from a lane run folder
# ============================================================================
import argparse
import re
from pathlib import Path

import numpy as np

from fanburst import lane, model, spice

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
    table = spice.load_table(folder / "lane" / "lane.dat", _lane_columns(folder))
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


def _lane_columns(folder):
    deck = (Path(folder) / "lane" / "lane.sp").read_text()
    match = re.search(r"^wrdata lane\.dat (.+)$", deck, re.MULTILINE)
    if not match:
        raise ValueError(f"{folder}: the lane deck writes no lane.dat")
    return [name[2:-1] for name in match.group(1).split()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fanburst.plots")
    parser.add_argument("folder", help="a lane run folder, such as build/signoff/fanburst/spec/lane/tt")
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("--title", default="CTLE output eye, lane run")
    args = parser.parse_args(argv)
    lane_eye(args.folder, args.target, args.title)
    print(f"wrote {args.target}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
