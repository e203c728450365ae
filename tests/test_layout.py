# ============================================================================
# tests/test_layout.py : interpolator layout script against its schematic
# ============================================================================
import ast
import functools
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/pi.py"
SCHEMATIC = ROOT / "cells/pi.sp"

# The script needs KLayout's own Python, so its tables are read as text
MODELS = {"npn13G2": "npn", "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}


@functools.cache
def script_value(name):
    tree = ast.parse(SCRIPT.read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == name for target in node.targets):
            return ast.literal_eval(node.value)
    raise KeyError(name)


def micro(text):
    return round(float(text.rstrip("u")) * 1000)


@functools.cache
def drawn_devices():
    devices = {}
    for line in script_value("DEVICES").strip().splitlines():
        name, kind, *fields = line.split()
        if kind == "npn":
            devices[name] = (kind, fields[:3], (int(fields[3]),))
        elif kind in ("nmos", "pmos"):
            devices[name] = (kind, fields[:3], (micro(fields[3]), micro(fields[4]), int(fields[5])))
        else:
            devices[name] = (kind, fields[:2], (micro(fields[2]), micro(fields[3])))
    return devices


@functools.cache
def schematic_devices():
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.startswith("X") or "cparasitic" in line:
            continue
        fields = line.split()
        model = next(field for field in fields if field in MODELS)
        kind = MODELS[model]
        values = dict(field.split("=") for field in fields if "=" in field)
        nodes = fields[1:fields.index(model)]
        name = fields[0][1:]
        if kind == "npn":
            devices[name] = (kind, nodes[:3], (int(values["Nx"]),))
        elif kind in ("nmos", "pmos"):
            assert nodes[3] == ("vss" if kind == "nmos" else "vdd"), f"{name}: the layout ties every body to its rail"
            devices[name] = (kind, nodes[:3], (micro(values["w"]), micro(values["l"]), int(values["ng"])))
        elif kind == "rppd":
            devices[name] = (kind, nodes[:2], (micro(values["w"]), micro(values["l"])))
        else:
            devices[name] = (kind, nodes[:2], (micro(values["w"]), micro(values["l"])))
    return devices


# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------

def test_table_holds_every_schematic_device():
    assert sorted(drawn_devices()) == sorted(schematic_devices())


@pytest.mark.parametrize("name", sorted(schematic_devices()))
def test_device_matches_schematic(name):
    assert drawn_devices()[name] == schematic_devices()[name]


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

def test_floor_plan_places_each_device_once():
    placed = [entry.lstrip("-").partition("/")[0] for row in script_value("ROWS") for entry in row
              if entry not in ("tap", "|")]
    assert sorted(placed) == sorted(drawn_devices())


def test_ports_follow_the_schematic():
    header = re.search(r"^\.subckt pi (.*)$", SCHEMATIC.read_text(), re.M)[1].split()
    assert script_value("PORTS").split() == header


# ----------------------------------------------------------------------------
# Netlist reduction for simulation
# ----------------------------------------------------------------------------
EXTRACTED = """* pi
.subckt pi a b g vss vdd
X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=1u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
C0 a b 2e-15
C1 a g 5e-16
C2 b vdd 1e-16
C3 g vss 3e-16
.ends pi
"""


@pytest.fixture(scope="module")
def reduce():
    spec = importlib.util.spec_from_file_location("reduce", ROOT / "layout/reduce.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_fingers_of_one_transistor_join(reduce):
    text, counts = reduce.reduced(EXTRACTED)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert counts["fingers"] == 1
    assert len(devices) == 2
    assert "w=2e-06" in devices[0] and "ng=2" in devices[0] and "ad=5e-13" in devices[0] and "ps=5e-06" in devices[0]
    assert "ng=" not in devices[1]


def test_small_couplings_go_to_ground_on_both_nets(reduce):
    text, counts = reduce.reduced(EXTRACTED)
    assert counts["couplings"] == 1
    assert "C0 a b 2e-15" in text and "C2 b vdd 1e-16" in text and "C3 g vss 3e-16" in text
    assert "C1 a g" not in text
    grounded = sorted(line.split()[1:] for line in text.splitlines() if line.startswith("Cg"))
    assert grounded == [["a", "vss", "5e-16"], ["g", "vss", "5e-16"]]
    assert text.rstrip().endswith(".ends pi")
