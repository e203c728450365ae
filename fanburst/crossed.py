# ============================================================================
# fanburst/crossed.py : crossed-corner results table from signoff runs
# ============================================================================
import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class CrossedError(RuntimeError):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    exit_code: int | None
    rows: list = field(default_factory=list)
    problem: str = ""

    @property
    def failed(self):
        return self.exit_code != 0 or bool(self.problem)


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

def read_table(path):
    """Rows of a signoff spec/table.md as dicts keyed by its header."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CrossedError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER or set(lines[1].replace("|", "").replace(" ", "")) - set("-:"):
        raise CrossedError(f"{path}: unexpected table header {header}")
    rows = []
    for line in lines[2:]:
        if not (line.startswith("|") and line.endswith("|")):
            raise CrossedError(f"{path}: garbled line {line!r}")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if len(cells) != len(header):
            raise CrossedError(f"{path}: {len(cells)} cells where {len(header)} were expected")
        rows.append(dict(zip(header, cells)))
    return rows


def last_error(log):
    """The last line of a signoff log that names a failure, or its last line."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    for line in reversed(lines):
        lowered = line.lower()
        if any(word in lowered for word in ("error", "failed", "fail ", "missed", "timed out", "time-out")):
            return line
    return lines[-1] if lines else "empty log"


def read_run(folder, bench, corner):
    """One bench at one corner, as the crossed make target leaves it.

    The folder holds exit (the exit code of signoff sim), sim.log and
    signoff/spec/table.md. A missing exit code, log or table, or a table
    without rows, marks the run failed.
    """
    folder = Path(folder)
    run = Run(bench, corner, None)
    exit_file = folder / "exit"
    log_file = folder / "sim.log"
    log = log_file.read_text() if log_file.is_file() else ""
    try:
        run.exit_code = int(exit_file.read_text().strip())
    except (OSError, ValueError):
        run.problem = "no exit code: the run did not finish"
        return run
    table = folder / "signoff" / "spec" / "table.md"
    if not table.is_file():
        run.problem = f"no results table; {last_error(log)}" if log else "no results table and no log"
        return run
    run.rows = read_table(table)
    if not run.rows:
        run.problem = "the results table holds no row"
    elif run.exit_code != 0:
        run.problem = last_error(log) if log else "no log"
    return run


def read_corners(config):
    """Corner entries of a configuration, in its own order."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    corners = data.get("corner", [])
    if not corners:
        raise CrossedError(f"{config}: no [[corner]] entries")
    return corners


def read_provenance(build):
    """Short commit and count of changed paths, written when the runs began.

    The folder holds commit (git rev-parse --short HEAD) and changes (git
    status --porcelain, empty for a clean tree). Both must be there.
    """
    build = Path(build)
    commit_file, changes_file = build / "commit", build / "changes"
    if not commit_file.is_file():
        raise CrossedError(f"{commit_file}: the commit of the run is missing")
    commit = commit_file.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise CrossedError(f"{commit_file}: {commit!r} is not a commit hash")
    if not changes_file.is_file():
        raise CrossedError(f"{changes_file}: the state of the tree is missing")
    changes = [line for line in changes_file.read_text().splitlines() if line.strip()]
    for line in changes:
        if not re.match(r"^[ MADRCUT?!]{2} \S", line):
            raise CrossedError(f"{changes_file}: garbled line {line!r}")
    return commit, len(changes)


def note_title(notes, bench, corner):
    """Title of the failure note of one run, or an empty string."""
    if notes is None:
        return ""
    path = Path(notes) / f"crossed-{bench}-{corner}.md"
    if not path.is_file():
        return ""
    first = path.read_text().splitlines()[:1]
    if not first or not first[0].startswith("# "):
        raise CrossedError(f"{path}: no title line")
    return first[0][2:].strip()


def read_runs(build, benches, corners):
    return [read_run(Path(build) / bench / corner, bench, corner) for bench in benches for corner in corners]


# ----------------------------------------------------------------------------
# Markdown
# ----------------------------------------------------------------------------

def cell(row):
    """Value of one row at one run, with its unit and a mark if not met."""
    value = row["Worst"] or "no figure"
    if row["Unit"] and row["Worst"]:
        value += f" {row['Unit']}"
    if not met(row):
        value += f" ({row['Status']})"
    return value


def met(row):
    return row["Status"].lower().startswith("met")


def markdown(runs, corners, date, commit, changes, notes=None):
    names = [corner["name"] for corner in corners]
    results, limits, order = {}, {}, []
    for run in runs:
        for row in run.rows:
            key = row["Row"]
            if key not in limits:
                limits[key] = row["Limit"]
                order.append(key)
            results[key, run.corner] = cell(row)
    for run in runs:
        if run.failed:
            for key in order:
                if (key, run.corner) not in results and any(row["Row"] == key for other in runs
                                                            if other.bench == run.bench for row in other.rows):
                    results[key, run.corner] = "no run"

    lines = ["# Crossed corners", "",
             "This file is written by `make crossed` through fanburst/crossed.py from the runs it names.", "",
             "## 1. Corners", "",
             "The crossed corners pair a process corner with the opposite end of temperature, or with "
             "passives from the other side. Each corner is listed below.", "",
             "| Corner | MOS | HBT | Resistors | Capacitors | VCC (V) | VDD (V) | Temperature (C) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        vcc = corner.get("params", {}).get("vcc", "")
        lines.append(f"| {corner['name']} | {corner.get('process', '')} | {corner.get('hbt', '')} | "
                     f"{corner.get('res', '')} | {corner.get('cap', '')} | {vcc} | {corner.get('vdd', '')} | "
                     f"{corner.get('temp', '')} |")

    failed = [run for run in runs if run.failed]
    missed = sum(1 for run in runs for row in run.rows if row["Worst"] and not met(row))
    netlists = {row["Status"].split(" on the ", 1)[1] for run in runs for row in run.rows
                 if " on the " in row["Status"]}
    source = f" on the {netlists.pop()} netlists" if len(netlists) == 1 else ""
    misses = f"{missed} figure misses its limit" if missed == 1 else f"{missed} figures miss their limit"
    if changes:
        state = f"with uncommitted changes to {changes} {'path' if changes == 1 else 'paths'}"
    else:
        state = "on a clean tree"
    lines += ["", "## 2. Results", "",
              f"The table below gives every row of each block's shortest bench, from one run for each bench "
              f"and corner{source} with the nominal sample. The runs began on {date} at commit {commit}, "
              f"{state}. {len(failed)} of {len(runs)} runs failed and {misses}.", "",
              "| Row | Limit | " + " | ".join(names) + " |",
              "|---|---|" + "---|" * len(names)]
    for key in order:
        lines.append(f"| {key} | {limits[key]} | "
                     + " | ".join(results.get((key, name), "") for name in names) + " |")

    lines += ["", "## 3. Failed runs", ""]
    if failed:
        titles = [note_title(notes, run.bench, run.corner) for run in failed]
        if any(titles):
            lines += ["The runs below gave no figure or exited with an error. The last column gives the "
                      "title of the note on each failure.", "",
                      "| Bench | Corner | Exit code | Cause | Note |", "|---|---|---|---|---|"]
        else:
            lines += ["The runs below gave no figure or exited with an error.", "",
                      "| Bench | Corner | Exit code | Cause |", "|---|---|---|---|"]
        for run, title in zip(failed, titles):
            code = "" if run.exit_code is None else str(run.exit_code)
            cause = run.problem.replace("|", "/")
            line = f"| {run.bench} | {run.corner} | {code} | {cause} |"
            if any(titles):
                line += f" {title.replace('|', '/') or 'none yet'} |"
            lines.append(line)
    else:
        lines.append("Every run finished and printed its figures.")

    earlier = earlier_failures(notes, [run for run in runs if not run.failed])
    if earlier:
        lines += ["", "## 4. Failures of earlier runs", "",
                  "The runs below failed before the block was mended, and pass in this run. "
                  "Each note gives the failure, its cause and the fix.", "",
                  "| Bench | Corner | Note |", "|---|---|---|"]
        lines += [f"| {bench} | {corner} | {title.replace('|', '/')} |" for bench, corner, title in earlier]
    return "\n".join(lines) + "\n"


def earlier_failures(notes, passed):
    """(bench, corner, title) of the failure notes whose run now passes."""
    if notes is None:
        return []
    found = []
    for run in passed:
        title = note_title(notes, run.bench, run.corner)
        if title:
            found.append((run.bench, run.corner, title))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="crossed-corner table from the crossed make target")
    parser.add_argument("build", help="folder of the runs, one BENCH/CORNER folder each, and a date file")
    parser.add_argument("config", help="configuration that holds the crossed corners")
    parser.add_argument("output", help="Markdown file to write")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--notes", help="folder of the failure notes, named crossed-BENCH-CORNER.md")
    args = parser.parse_args(argv)

    corners = read_corners(args.config)
    date_file = Path(args.build) / "date"
    if not date_file.is_file() or not date_file.read_text().strip():
        raise CrossedError(f"{date_file}: the date of the run is missing")
    commit, changes = read_provenance(args.build)
    runs = read_runs(args.build, args.benches, [corner["name"] for corner in corners])
    text = markdown(runs, corners, date_file.read_text().strip(), commit, changes, args.notes)
    Path(args.output).write_text(text)
    return 1 if any(run.failed for run in runs) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossedError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossed table failed: {error}", file=sys.stderr)
        sys.exit(2)
