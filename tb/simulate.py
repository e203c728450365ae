# ============================================================================
# tb/simulate.py : build the RTL and run cocotb tests in Icarus
# ============================================================================
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL  = ROOT / "rtl"
TOP  = "fanburst_logic"


class SimulationError(RuntimeError):
    pass


def sources():
    """Package first, then every module of rtl/."""
    package = RTL / "fanburst_pkg.sv"
    files = [package] + sorted(path for path in RTL.glob("*.sv") if path != package)
    if not package.exists() or len(files) < 2:
        raise SimulationError(f"RTL sources missing under {RTL}")
    return files


def run(test_module, build_dir, testcases=None, extra_env=None):
    """Build and run; returns [(name, passed, message)] from the results file."""
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir, build_args=["-g2012"],
                 timescale=("1ns", "1ps"), always=True)
    # The runner hands this process's sys.path to the simulator
    for folder in (str(ROOT), str(ROOT / "tb")):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    results = runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=build_dir,
                          test_dir=build_dir, testcase=testcases, extra_env=dict(extra_env or {}), seed=1)
    return read_results(results)


def read_results(path):
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise SimulationError(f"results file {path} does not parse: {error}") from error
    cases = []
    for case in tree.iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        skipped = case.find("skipped")
        message = "" if failure is None else (failure.get("message") or failure.text or "failed")
        if skipped is not None:
            message = "skipped"
        cases.append((case.get("name"), failure is None and skipped is None, message))
    if not cases:
        raise SimulationError(f"results file {path} holds no test case")
    return cases


if __name__ == "__main__":
    for name, passed, message in run("test_logic", ROOT / "build" / "logic", sys.argv[1:] or None):
        print(f"{'pass' if passed else 'FAIL'}  {name}  {message}")
