#!/usr/bin/env python3
# ============================================================================
# benches/flow.py : the logic through the stock OpenROAD flow
# ============================================================================
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
SDC       = ROOT / "flow" / "fanburst_logic.sdc"
DESIGN    = "fanburst_logic"
PLATFORM  = "ihp-sg13g2"
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def worst_slack(text, kind):
    """Worst slack in ns from report_worst_slack -max or -min output."""
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {kind} is not a number: {found[0]}") from None
    if value != value or abs(value) > 1e6:
        raise FlowError(f"worst slack {kind} is out of range: {found[0]}")
    return value


def derate_percent(sdc_text):
    """Smallest on-chip variation derate on cell and net delays, in percent,
    from the set_timing_derate lines that the timer writes back (write_sdc).

    A line without a delay type covers cell and net delays alike. Every one
    of early and late, on cell and net delays, must be present.
    """
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if "-clock" in words or "-data" in words:
            raise FlowError(f"derate on clock or data paths alone: {line.strip()}")
        sides = [word[1:] for word in words if word in ("-early", "-late")]
        types = [word[1:] for word in words if word in ("-cell_delay", "-net_delay", "-cell_check")]
        numbers = [word for word in words[1:] if not word.startswith("-")]
        if len(sides) != 1 or len(numbers) != 1:
            raise FlowError(f"unparsed derate line: {line.strip()}")
        try:
            factor = float(numbers[0])
        except ValueError:
            raise FlowError(f"unparsed derate line: {line.strip()}") from None
        for kind in types or ["cell_delay", "net_delay"]:
            factors[(sides[0], kind)] = factor
    margins = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            if (side, kind) not in factors:
                raise FlowError(f"no {side} derate on {kind.replace('_', ' ')}s")
            factor = factors[(side, kind)]
            margins.append(1.0 - factor if side == "early" else factor - 1.0)
    return 100.0 * min(margins)


def route_violations(log_text):
    """DRC violations left by the detailed router, from its last count."""
    found = re.findall(r"Number of violations = (\d+)", log_text)
    if not found:
        raise FlowError("the detailed route log gives no violation count")
    if "Design has unrouted nets" in log_text:
        raise FlowError("the design has unrouted nets")
    return int(found[-1])


def drc_report_count(report_text):
    """Entries of the detailed router's DRC report (-output_drc)."""
    return len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    found = re.findall(r"Found (\d+) net violations", text)
    if len(found) != 1:
        raise FlowError(f"expected one antenna net count, found {len(found)}")
    return int(found[0])


def cell_figures(text):
    """Standard cells (fill left out) and their area, from the cell count."""
    cells = re.findall(r"^cells (\d+)$", text, re.MULTILINE)
    area = re.findall(r"^area_um2 (\S+)$", text, re.MULTILINE)
    if len(cells) != 1 or len(area) != 1:
        raise FlowError("the cell count is missing")
    try:
        return int(cells[0]), float(area[0])
    except ValueError:
        raise FlowError("the cell count is garbled") from None


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

def run_flow(work):
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    with open(log, "w") as stream:
        result = subprocess.run(["make", "-C", str(ROOT), "flow", f"FLOW_WORK={work}"],
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped (exit {result.returncode}), see {log}")


def openroad(script, folder, name, environment=None):
    path = folder / f"{name}.tcl"
    path.write_text(script)
    env = dict(os.environ, **(environment or {}))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(path)],
                            cwd=folder, capture_output=True, text=True, env=env)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"openroad {name} failed (exit {result.returncode}), see {folder / name}.log")
    return text


# ----------------------------------------------------------------------------
# Final checks and timing
# ----------------------------------------------------------------------------

CHECK_SCRIPT = """\
read_db {odb}
check_antennas -report_file {folder}/antennas.rpt
set block [ord::get_db_block]
set unit [expr {{double([$block getDbUnitsPerMicron])}}]
set cells 0
set area 0.0
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  if {{[$master getType] in {{CORE_SPACER CORE_WELLTAP ENDCAP}}}} {{
    continue
  }}
  incr cells
  set area [expr {{$area + [$master getWidth] * [$master getHeight] / ($unit * $unit)}}]
}}
puts "cells $cells"
puts "area_um2 [format %.1f $area]"
"""

# One library corner a session, so that the forwarded clock's latency and
# the data it is compared with come from the same corner.
TIMING_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
write_sdc {folder}/timed_{corner}.sdc
"""


def final_figures(results, logs, reports, folder):
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef, logs / "5_2_route.log"):
        if not path.is_file():
            raise FlowError(f"missing flow output: {path}")

    routed = route_violations((logs / "5_2_route.log").read_text())
    drc = reports / "5_route_drc.rpt"
    if drc.is_file() and drc_report_count(drc.read_text()) != routed:
        raise FlowError(f"the route log's count ({routed}) and its DRC report disagree")

    text = openroad(CHECK_SCRIPT.format(odb=odb, folder=folder), folder, "checks")
    antennas = antenna_violations(text)
    cells, area = cell_figures(text)

    figures = {"violations": routed + antennas, "route_violations": routed, "antenna_violations": antennas}
    derates = []
    for corner, name in LIBRARIES.items():
        liberty = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / name
        if not liberty.is_file():
            raise FlowError(f"missing Liberty: {liberty}")
        script = TIMING_SCRIPT.format(liberty=liberty, odb=odb, sdc=SDC, spef=spef,
                                      folder=folder, corner=corner)
        text = openroad(script, folder, f"timing_{corner}", {"FANBURST_FORWARDED_CLOCK": "1"})
        figures[f"setup_slack_{corner}_ns"] = worst_slack(text, "max")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(text, "min")
        timed = folder / f"timed_{corner}.sdc"
        if not timed.is_file():
            raise FlowError(f"the timer wrote no constraints at {corner}")
        derates.append(derate_percent(timed.read_text()))
    figures["derate_pct"] = round(min(derates), 3)
    figures["cells"] = cells
    figures["area_um2"] = area
    return figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    start = time.monotonic()
    try:
        run_flow(work)
        wall = time.monotonic() - start
        base = Path(PLATFORM) / DESIGN / "base"
        figures = final_figures(work / "results" / base, work / "logs" / base,
                                work / "reports" / base, folder)
    except (FlowError, OSError) as error:
        print(f"flow bench cannot run: {error}", file=sys.stderr)
        return 1

    order = ["violations", "route_violations", "antenna_violations",
             "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
             "derate_pct", "cells", "area_um2"]
    for name in order:
        value = figures[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
