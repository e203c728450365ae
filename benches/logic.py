# ============================================================================
# benches/logic.py : cocotb bench and Icarus reset test of the logic
# ============================================================================
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

import simulate  # noqa: E402


class BenchError(RuntimeError):
    pass


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ----------------------------------------------------------------------------
# Reset test and the latency the RTL reports
# ----------------------------------------------------------------------------

def reset_unknowns(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    image = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)]
                           + [str(path) for path in simulate.sources()] + [str(ROOT / "tb" / "reset_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    found = re.search(r"^reset_unknowns = (\d+)$", run.stdout, re.MULTILINE)
    latency = re.search(r"^latency_words = (\d+)$", run.stdout, re.MULTILINE)
    port = re.search(r"^reset_port_failures = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or found is None or latency is None or port is None:
        raise BenchError(f"reset test gave no count:\n{run.stdout}\n{run.stderr}")
    if int(port.group(1)):
        raise BenchError(f"reset test's register walk missed {port.group(1)} handshakes:\n{run.stdout}")
    return int(found.group(1)), int(latency.group(1))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder = work_folder()
    try:
        unknowns, latency = reset_unknowns(folder)
        cases = simulate.run("test_logic", folder / "cocotb")
    except (BenchError, simulate.SimulationError, subprocess.TimeoutExpired) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    failed = [(name, message) for name, passed, message in cases if not passed]
    for name, passed, message in cases:
        print(f"# {'pass' if passed else 'FAIL'}  {name}  {message.splitlines()[0] if message else ''}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(cases)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"latency_words = {latency}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
