# ============================================================================
# tests/test_stress.py : hierarchy walk and device stress figures
# ============================================================================
import numpy as np
import pytest

from fanburst import stress

CELLS = """
* ====
* two cells, one inside the other
* ====
.subckt pair inp inn outp outn tail vss
XQ1 outn inp tail vss npn13G2 Nx=2   $ left
XQ2 outp inn tail vss
+ npn13G2 Nx=2
XRl outp vss vss rppd w=1u l=2u
.ends pair

.subckt amp inp inn outp outn vcc vdd vss
Xpair inp inn outp outn tail vss pair
XMsw tail vdd 0 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMhv outp vdd vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
.ends
"""

TOP = "Xdut in1 in2 o1 o2 vcc vdd 0 amp\n"


def devices():
    return stress.devices_of(CELLS, TOP)


def test_hierarchy_paths_and_nodes():
    found = {device.path: device for device in devices()}
    assert set(found) == {"xdut.xpair.xq1", "xdut.xpair.xq2", "xdut.xmsw"}
    q1 = found["xdut.xpair.xq1"]
    assert q1.cell == "pair"
    assert q1.nodes == {"c": "o2", "b": "in1", "e": "xdut.tail", "bn": "0"}
    switch = found["xdut.xmsw"]
    assert switch.cell == "amp"
    assert switch.nodes == {"d": "xdut.tail", "g": "vdd", "s": "0", "b": "0"}
    assert stress.nodes_of(devices()) == ["in1", "in2", "o1", "o2", "vdd", "xdut.tail"]


def voltages(**change):
    base = {"in1": [2.4, 2.5], "in2": [2.5, 2.4], "o1": [2.5, 2.5], "o2": [2.2, 2.5],
            "vdd": [1.2, 1.2], "xdut.tail": [1.6, 1.6]}
    base.update(change)
    return {node: np.array(value) for node, value in base.items()}


def test_known_voltages():
    worst = stress.stresses(devices(), voltages())
    # xq1: vce = o2 - tail = 0.6 then 0.9; vbc = in1 - o2 = 0.2 then 0.0
    # xq2: vce = o1 - tail = 0.9; vbc = in2 - o1 = 0.0 then -0.1
    assert worst["vce_max_v"].value == pytest.approx(0.9)
    assert worst["vbc_max_v"].value == pytest.approx(0.2)
    assert worst["vbc_max_v"].device == "xdut.xpair.xq1"
    assert worst["vbc_max_v"].index == 0
    # switch: tail 1.6 V over source and bulk at ground
    assert worst["lv_max_v"].value == pytest.approx(1.6)
    assert worst["lv_max_v"].cell == "amp"


def test_sign_of_forward_bias():
    # a collector above its base is reverse bias, not stress
    worst = stress.stresses(devices(), voltages(in1=[1.0, 1.0], in2=[1.0, 1.0]))
    assert worst["vbc_max_v"].value == pytest.approx(-1.2)


@pytest.mark.parametrize("first, second", [(1.9, 1.7), (1.7, 1.9)])
def test_worst_device_either_order(first, second):
    worst = stress.stresses(devices(), voltages(o1=[first + 1.6] * 2, o2=[second + 1.6] * 2,
                                                in1=[0.0, 0.0], in2=[0.0, 0.0]))
    assert worst["vce_max_v"].value == pytest.approx(max(first, second))
    expected = "xdut.xpair.xq2" if first > second else "xdut.xpair.xq1"
    assert worst["vce_max_v"].device == expected


@pytest.mark.parametrize("low, high", [(0.5, 1.4), (1.4, 0.5)])
def test_combine_either_order(low, high):
    a = {"lv_max_v": stress.Worst(low, "xa.xm", "c2c", 0)}
    b = {"lv_max_v": stress.Worst(high, "xb.xm", "deser", 3)}
    merged = stress.combine(a, b)
    assert merged["lv_max_v"].value == max(low, high)
    assert merged["lv_max_v"].device == ("xb.xm" if high > low else "xa.xm")


def test_missing_node_fails():
    partial = voltages()
    del partial["xdut.tail"]
    with pytest.raises(KeyError):
        stress.stresses(devices(), partial)


def test_garbled_voltages_fail():
    with pytest.raises(ValueError):
        stress.stresses(devices(), voltages(o1=[2.5]))
    with pytest.raises(ValueError):
        stress.stresses(devices(), voltages(o1=[2.5, float("nan")]))


@pytest.mark.parametrize("text", [
    ".subckt amp a b\nXQ1 a b npn13G2\n",                  # no .ends
    ".ends\n",                                            # .ends alone
    ".subckt amp a b\n.subckt inner c\n.ends\n.ends\n",   # nested definition
    "+ a b\n",                                            # orphan continuation
])
def test_garbled_netlist_fails(text):
    with pytest.raises(stress.NetlistError):
        stress.parse(text)


def test_wrong_port_count_fails():
    with pytest.raises(stress.NetlistError):
        stress.devices_of(CELLS, "Xdut in1 in2 o1 o2 vcc 0 amp\n")
    with pytest.raises(stress.NetlistError):
        stress.devices_of(".subckt one a b c\nXQ1 a b npn13G2\n.ends\n", "Xu p q r one\n")


# ----------------------------------------------------------------------------
# Measured instances and temperature ends
# ----------------------------------------------------------------------------

def test_select_keeps_named_instances():
    both = stress.devices_of(CELLS, TOP + "Xload in1 in2 o3 o4 vcc vdd 0 amp\n")
    chosen = stress.select(both, ["Xdut"])
    assert {device.path for device in chosen} == {"xdut.xpair.xq1", "xdut.xpair.xq2", "xdut.xmsw"}


def test_select_of_empty_instance_fails():
    with pytest.raises(stress.NetlistError):
        stress.select(devices(), ["xdut", "xmissing"])


def test_worst_of_ends_known_answer():
    own = {"vce_max_v": 1.41, "vbc_max_v": 0.30, "cpu_s": 12.0}
    other = {"vce_max_v": 1.52, "vbc_max_v": 0.21, "cpu_s": 14.0}
    merged = stress.worst_of_ends(own, other, ("vce_max_v", "vbc_max_v"))
    assert merged["vce_max_v"] == pytest.approx(1.52)
    assert merged["vbc_max_v"] == pytest.approx(0.30)
    assert merged["cpu_s"] == pytest.approx(12.0)
    assert merged["vce_max_v_other_end"] == pytest.approx(1.52)
    assert merged["vbc_max_v_other_end"] == pytest.approx(0.21)
    assert merged["cpu_s_other_end"] == pytest.approx(14.0)


@pytest.mark.parametrize("first, second", [(0, 3), (3, 0)])
def test_worst_of_ends_either_order(first, second):
    merged = stress.worst_of_ends({"errors": first}, {"errors": second}, ("errors",))
    assert merged["errors"] == 3
    assert merged["errors_other_end"] == second


def test_worst_of_ends_without_other_end():
    assert stress.worst_of_ends({"errors": 2}, None, ("errors",)) == {"errors": 2}


@pytest.mark.parametrize("own, other", [
    ({"errors": 0}, {}),                       # figure missing at the other end
    ({}, {"errors": 0}),                       # figure missing at the own end
    ({"errors": float("nan")}, {"errors": 0}),
    ({"errors": 0}, {"errors": "none"}),
])
def test_worst_of_ends_garbled_fails(own, other):
    with pytest.raises((KeyError, ValueError)):
        stress.worst_of_ends(own, other, ("errors",))


# ----------------------------------------------------------------------------
# Clock fixture loads
# ----------------------------------------------------------------------------

def clock_fixture(load_bench):
    bench = load_bench("stress")
    deck = bench.Fixture(False, {})
    _, measured = bench.fixture_clock(deck)
    instances = {line.split()[0].lower(): line.split() for line in deck.lines if line.startswith("X")}
    return bench, instances, measured


def test_clock_fixture_measures_every_lane_load(load_bench):
    bench, instances, measured = clock_fixture(load_bench)
    for cell in ("divider_in", "demux_in", "demux_clock_in"):
        named = [name for name, tokens in instances.items() if tokens[-1] == cell]
        assert named and all(name in measured for name in named), cell
        assert cell in bench.LIBRARY and cell in bench.FIXTURES["clock"][0]


def test_clock_fixture_keeps_four_demux_clock_loads_on_each_divider_output(load_bench):
    _, instances, _ = clock_fixture(load_bench)
    for clock in (["obp", "obn"], ["ocp", "ocn"]):
        loads = [name for name, tokens in instances.items()
                 if tokens[-1] in ("demux", "demux_clock_in") and tokens[3:5] == clock
                 or tokens[-1] == "demux_clock_in" and tokens[1:3] == clock]
        assert len(loads) == 4, clock


def test_demux_clock_stage_mirrors_the_demux_input_diode(load_bench):
    _, instances, _ = clock_fixture(load_bench)
    stage = instances["xmc3"]
    source = [tokens for tokens in instances.values() if tokens[-1] == "demux_in"]
    assert len(source) == 1 and stage[3] == source[0][3]
