# ============================================================================
# tests/test_layout.py : interpolator floor plan and netlist reduction
# ============================================================================
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells/pi.sp"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def pi():
    return load("pi")


@pytest.fixture(scope="module")
def devices(pi):
    return pi.read_netlist(SCHEMATIC.read_text())[1]


# ----------------------------------------------------------------------------
# Schematic reader
# ----------------------------------------------------------------------------
SMALL = """* small
.subckt pi a b vss vdd
XM1 a b vss vss sg13_lv_nmos w=2u l=1u ng=1   $ a unit
XR1 a b vss rppd w=1u l=4.5u
XC1 a vss cap_cmim w=8u l=8u
XQ1 a b vss vss npn13G2 Nx=2
.ends pi
"""


def test_reader_reads_every_device_of_the_schematic(pi, devices):
    lines = [line for line in SCHEMATIC.read_text().splitlines() if line.startswith("X")]
    assert len(devices) == len(lines) > 250
    assert devices["M4_16"] == ("nmos", ["n4_16", "ibias", "vss"], (2000, 1000, 1))
    assert devices["Csb"] == ("cmim", ["sumn", "sump"], (16000, 8000))
    assert devices["Qtr"] == ("npn", ["tr", "vcs", "etr"], (4,))


def test_reader_keeps_ports_and_sizes(pi):
    ports, devices = pi.read_netlist(SMALL)
    assert ports == ["a", "b", "vss", "vdd"]
    assert devices == {"M1": ("nmos", ["a", "b", "vss"], (2000, 1000, 1)),
                       "R1": ("rppd", ["a", "b"], (1000, 4500)),
                       "C1": ("cmim", ["a", "vss"], (8000, 8000)),
                       "Q1": ("npn", ["a", "b", "vss"], (2,))}


@pytest.mark.parametrize("change", [
    ("XR1 a b vss rppd w=1u l=4.5u", "XR1 a b vss rppd w=1u l"),
    ("XR1 a b vss rppd w=1u l=4.5u", "XR1 a b vss rppd w=1u l=4.5q"),
    ("XM1 a b vss vss sg13_lv_nmos", "XM1 a b vss vss sg13_hv_nmos"),
    ("XM1 a b vss vss sg13_lv_nmos", "XM1 a b vss sg13_lv_nmos"),
    ("XM1 a b vss vss", "XM1 a b vss vdd"),
    ("XC1 a vss cap_cmim w=8u l=8u", "XC1 a vss cap_cmim w=8u"),
    ("XQ1 a b vss vss npn13G2 Nx=2", "XQ1 a b vss vss npn13G2 Nx=2\n+ le=1u"),
    ("XQ1 a b vss vss npn13G2 Nx=2", "XQ1 a b vss vss npn13G2 Nx=2\nXQ1 a b vss vss npn13G2 Nx=2"),
    (".ends pi", ""),
    (".subckt pi", ".subckt nokit"),
])
def test_reader_refuses_a_garbled_or_missing_line(pi, change):
    with pytest.raises(pi.NetlistError):
        pi.read_netlist(SMALL.replace(*change))


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

def test_floor_plan_places_every_device_once(pi, devices):
    names = pi.floor_plan(devices)
    assert sorted(names) == sorted(devices)
    pi.check_floor_plan(devices)


def test_floor_plan_stops_on_a_device_it_does_not_place(pi, devices):
    extra = dict(devices, Mstray=("nmos", ["a", "b", "vss"], (1000, 130, 1)))
    with pytest.raises(SystemExit, match="Mstray"):
        pi.check_floor_plan(extra)


def test_floor_plan_stops_on_a_device_the_schematic_lacks(pi, devices):
    fewer = {name: device for name, device in devices.items() if name != "Rsn"}
    with pytest.raises(SystemExit, match="Rsn"):
        pi.check_floor_plan(fewer)


MIRROR = {"sump": "sumn", "ip": "qp", "in": "qn", "tip": "tqn", "tin": "tqp", "cip": "cqn", "cin": "cqp",
          "gip": "gqn", "gin": "gqp", "ibus": "qbus", "ln": "lp", "yp": "yn", "outp": "outn", "etp": "etn"}
MIRROR.update({value: key for key, value in MIRROR.items()})


def twin_nets(nets):
    return [MIRROR.get(net, net) for net in nets]


def test_pair_and_cascode_rows_are_mirror_images(pi, devices):
    for table in (pi.PAIRS, pi.CASCODES):
        for name, slot in table:
            if name.startswith("-"):
                continue
            twin = [other for other, position in table if other.startswith("-") and position == -slot]
            assert len(twin) == 1, name
            assert devices[twin[0][1:]][1] == twin_nets(devices[name][1])
            assert devices[twin[0][1:]][2] == devices[name][2]


@pytest.mark.parametrize("table, twins", [("SIGNS", "SIGN_TWIN"), ("OUTPUT_STAGE", "OUTPUT_TWIN"),
                                          ("FOLLOWERS", "OUTPUT_TWIN"), ("LOADS", "LOAD_TWIN")])
def test_matched_halves_carry_twin_devices(pi, devices, table, twins):
    for name, _ in getattr(pi, table):
        twin = getattr(pi, twins)[name]
        kind, nets, sizes = devices[name]
        if kind == "cmim":
            # the halves of Cs cross their plates
            assert devices[twin][1] == nets[::-1]
        else:
            assert devices[twin][1] == twin_nets(nets)
        assert devices[twin][2] == sizes


def test_summing_nodes_have_mirrored_collectors(pi, devices):
    collectors = {name.lstrip("-"): slot for name, slot in pi.PAIRS}
    sump = sorted(slot for name, slot in collectors.items() if devices[name][1][0] == "sump")
    sumn = sorted(-slot for name, slot in collectors.items() if devices[name][1][0] == "sumn")
    assert sump == sumn and len(sump) == 4


def centroids(pi, groups, slots, columns):
    found = {}
    for group, names in groups.items():
        points = [pi.slot_centre(row, column, columns) for (row, column), name in slots.items() if name in names]
        found[group] = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
    return found


def test_each_weight_has_its_centroid_at_the_array_centre(pi, devices):
    groups, _ = pi.array_groups(devices)
    slots, columns = pi.array_slots(groups)
    assert [len(groups[f"bit{bit}"]) for bit in range(5)] == [1, 2, 4, 8, 16]
    found = centroids(pi, groups, slots, columns)
    for bit in range(1, 5):
        x, y = found[f"bit{bit}"]
        assert abs(x) < 1 and abs(y) < 1, (bit, x, y)

    # one unit cannot straddle the rows: bit 0 sits in the centre column
    x, y = found["bit0"]
    assert abs(x) < 1 and abs(y) == pi.source_row()


def test_array_slots_hold_every_source_once_with_dummies_at_the_ends(pi, devices):
    groups, _ = pi.array_groups(devices)
    slots, columns = pi.array_slots(groups)
    assert len(set(slots.values())) == len(slots) == 2 * (columns + 2)
    for row in (0, 1):
        assert slots[(row, -1)] in groups["dummy"] and slots[(row, columns)] in groups["dummy"]


def test_array_grows_with_a_larger_weight(pi, devices):
    more = dict(devices)
    for index in range(17, 25):
        more[f"M4_{index}"] = ("nmos", [f"n4_{index}", "ibias", "vss"], (2000, 1000, 1))
        more[f"M4i_{index}"] = ("nmos", ["ibus", "g4i", f"n4_{index}"], (1500, 130, 1))
        more[f"M4q_{index}"] = ("nmos", ["qbus", "g4q", f"n4_{index}"], (1500, 130, 1))
    groups, _ = pi.array_groups(more)
    slots, columns = pi.array_slots(groups)
    assert len(groups["bit4"]) == 24 and columns == 25
    x, y = centroids(pi, groups, slots, columns)["bit4"]
    assert abs(x) < 1 and abs(y) < 1


def test_array_refuses_an_odd_weight(pi, devices):
    fewer = {name: device for name, device in devices.items() if not re.fullmatch(r"M4[iq]?_16", name)}
    groups, _ = pi.array_groups(fewer)
    with pytest.raises(SystemExit, match="odd"):
        pi.array_slots(groups)


# ----------------------------------------------------------------------------
# Wiring figures
# ----------------------------------------------------------------------------
WIRED = """.subckt pi sump sumn ibus qbus ibias vss
C0 sump vss 10f
C1 sumn vss 9.5f
C2 ibus d4i 1f
C3 qbus ibus 2f
C4 ibias ibus 0.5f
C5 qbus ibias 1.5f
C6 d0q qbus 0.25f
C7 g4q qbus 3f
.ends pi
"""


def test_couplings_add_up_both_orders(pi):
    pairs = pi.couplings(WIRED + "C8 vss sump 1f\n")
    assert pairs[("sump", "vss")] == pytest.approx(11e-15)
    assert pi.wiring(pairs)["ibus"] == pytest.approx(3.5e-15)
    assert pi.wiring(pairs)["qbus"] == pytest.approx(6.75e-15)


def test_figures_read_balance_bias_and_kick(pi, devices):
    rows = pi.figures(pi.couplings(WIRED), devices)
    assert rows["sump - sumn"] == pytest.approx(0.5e-15)
    assert rows["ibias to a bus"] == pytest.approx(1.5e-15)

    # full-swing decode nets kick, the filtered gate line does not
    assert rows["kick into ibus"] == pytest.approx(1.2e-15)
    assert rows["kick into qbus"] == pytest.approx(0.3e-15)
    swapped = pi.figures(pi.couplings(WIRED.replace("C4 ibias ibus 0.5f", "C4 ibias ibus 2.5f")), devices)
    assert swapped["ibias to a bus"] == pytest.approx(2.5e-15)


@pytest.mark.parametrize("text", ["C0 a b\n", "C0 a b 1x5f\n", "* nothing here\n"])
def test_couplings_refuse_a_garbled_or_empty_extraction(pi, text):
    with pytest.raises(pi.NetlistError):
        pi.couplings(text)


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
    return load("reduce")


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
