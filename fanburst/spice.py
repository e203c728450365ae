# ============================================================================
# fanburst/spice.py : ngspice runs for the command benches
# ============================================================================
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# Temperature range of the specification, C
TEMP_LOW  = -5.0
TEMP_HIGH = 105.0
TEMP_MID  = 27.0
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner context
# ----------------------------------------------------------------------------

def corner():
    """Corner name, supplies and temperature that signoff set for this run."""
    env = os.environ
    if "SIGNOFF_HEADER" not in env:
        raise SimulationError("SIGNOFF_HEADER is not set: run the bench through signoff")
    return {
        "name": env.get("SIGNOFF_CORNER", ""),
        "process": env.get("SIGNOFF_PROCESS", ""),
        "vdd": float(env["SIGNOFF_VDD"]),
        "vcc": float(env["SIGNOFF_VCC"]),
        "temp": float(env["SIGNOFF_TEMP"]),
        "seed": env.get("SIGNOFF_SEED", ""),
        "header": env["SIGNOFF_HEADER"],
        "netlist": env["SIGNOFF_NETLIST"],
        "dir": Path(env.get("SIGNOFF_DIR", ".")),
    }


def other_end(temp):
    """The end of the temperature range opposite a corner's temperature.

    The slow corner sits at the hot end and the fast one at the cold end, so
    each is run once more at the other end. The typical corner sits between
    the ends and has none (None).
    """
    temp = float(temp)
    if not TEMP_LOW - 1e-9 <= temp <= TEMP_HIGH + 1e-9:
        raise SimulationError(f"temperature {temp:g} C lies outside the range")
    if abs(temp - TEMP_MID) < 1e-9:
        return None
    return TEMP_LOW if temp > TEMP_MID else TEMP_HIGH


def work_dir():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


# ----------------------------------------------------------------------------
# Deck run
# ----------------------------------------------------------------------------

def write_spiceinit(folder):
    models = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {models / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(name, body, title=None, folder=None, includes=(), temp=None, netlist=None, nominal=False):
    """Run one deck built from the corner header, the cell netlist and body.

    With temp, a .temp line after the header moves the run to that
    temperature (ngspice keeps the last .temp). Without netlist the run
    takes the frozen thermal state of the corner's cell netlist at its
    temperature (fanburst.thermal); netlist replaces it as it stands.
    nominal runs on the corner's libraries without their mismatch.

    Returns the folder and the log text. A non-zero exit, an ngspice error
    line or a failed measure raises SimulationError, so the bench fails.
    """
    ctx = corner()
    if netlist is None:
        from fanburst import thermal
        netlist = thermal.state(temp).netlist
    folder = Path(folder or ctx["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    header = folder / "header.spice"
    text = Path(ctx["header"]).read_text()
    if nominal:
        text = without_mismatch(text)
    header.write_text(header_without(text, Path(netlist).read_text()))
    lines = [title or f"fanburst {name}",
             f".include {header}",
             f".include {netlist}"]
    if temp is not None:
        lines.append(f".temp {float(temp):g}")
    lines += [f".include {path}" for path in includes]
    lines += [body, ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    start = time.process_time()
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {proc.returncode}\n{log[-2000:]}")
    bad = errors(log)
    if bad:
        raise SimulationError(f"{name}: " + "; ".join(bad[:5]))
    return folder, log


def subckt_names(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.strip().lower().startswith(".subckt") and len(line.split()) > 1}


def without_mismatch(header):
    """The header with each model library's mismatch section replaced by
    its nominal one (mos_tt_mismatch becomes mos_tt)."""
    return re.sub(r"^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", header, flags=re.MULTILINE | re.IGNORECASE)


def header_without(header, netlist):
    """The corner header less its .include lines of cell files whose every
    subcircuit the netlist defines.

    ngspice keeps the first definition of a subcircuit and ignores the
    rest, so a cell that a configuration includes in its header would
    otherwise shadow the netlist's frozen (or balanced) copy of it.
    """
    defined = subckt_names(netlist)
    lines = []
    for line in header.splitlines():
        tokens = line.split(None, 1)
        if len(tokens) == 2 and tokens[0].lower() == ".include":
            path = Path(tokens[1].strip().strip('"'))
            if path.parent.name == "cells" and path.suffix == ".sp":
                if not path.exists():
                    raise SimulationError(f"header includes {path}, which is missing")
                names = subckt_names(path.read_text())
                if names and names <= defined:
                    continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_first(name, body, variants, temp=None):
    """Run body with each set of placeholder replacements in turn until one
    simulates, for decks that need a gentler integration setting now and then.

    Returns the folder, the log and the index of the variant that ran; the
    last variant's failure is raised.
    """
    for attempt, replacements in enumerate(variants):
        text = body
        for key, value in replacements.items():
            text = text.replace(key, value)
        try:
            folder, log = run(name, text, temp=temp)
            return folder, log, attempt
        except SimulationError:
            if attempt == len(variants) - 1:
                raise


def errors(log):
    """Lines of an ngspice log that void the run.

    Gmin and source stepping report "failed" on the way to a good operating
    point, so only aborts, errors and failed measures count.
    """
    pattern = re.compile(r"^\s*error\b|aborted|timestep too small|measure.*fail|fail.*measure",
                         re.IGNORECASE)
    return [line for line in log.splitlines() if pattern.search(line)]


def measures(log):
    """Values of '.meas' and 'print' lines of the form 'name = number'."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def load_table(path, columns):
    """Read a wrdata file: pairs of (time, value) columns, one pair a vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: expected {2 * len(columns)} columns, got {data.shape}")
    out = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        out[column] = data[:, 2 * index + 1]
    return out


def cpu_seconds():
    """CPU time of this process and its finished children."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def report(figures):
    """Print figures as signoff reads them."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
