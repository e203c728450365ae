# ============================================================================
# tests/test_thermal.py : frozen thermal state
# ============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from fanburst import spice, thermal

ROOT = Path(__file__).resolve().parents[1]

CELL = "\n".join([
    ".subckt amp inp inn outp outn vcc vss",
    "XQ1   outn  inp  e  vss  npn13G2  Nx=1      $ input",
    "XQ2 outp inn e vss NPN13G2 Nx=2",
    "XQ3 vcc outp",
    "+ f vss npn13G2 Nx=1",
    "XR1 vcc outp vss rppd w=1u l=2u",
    "* XQ4 a b e vss npn13G2 Nx=1",
    ".ends amp",
])
RISES = {"amp": {"xq1": 3.25, "xq2": 2.5, "xq3": 1.0}}


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------

def test_subcircuits_reads_pins_across_continuations():
    cells = thermal.subcircuits(CELL)
    ports, devices = cells["amp"]
    assert ports == ["inp", "inn", "outp", "outn", "vcc", "vss"]
    assert [device for device, _, _ in devices] == ["xq1", "xq2", "xq3"]
    assert devices[2][1] == ["vcc", "outp", "f", "vss"]
    assert devices[1][2] == {"nx": "2"}


def test_frozen_sets_every_hbt_and_nothing_else():
    text = thermal.frozen(CELL, RISES)
    lines = text.splitlines()
    assert lines[1].split("$")[0].split()[-2:] == ["selft=0", "dtemp=3.2500"]
    assert lines[1].endswith("$ input")
    assert lines[2].endswith("Nx=2 selft=0 dtemp=2.5000")
    assert "selft" not in lines[5] + lines[6]
    assert thermal.check_frozen(text) == 3


@pytest.mark.parametrize("line", [
    "XQ2 outp inn e vss npn13G2 Nx=2 dtemp=2.5",
    "XQ2 outp inn e vss npn13G2 Nx=2 selft=1 dtemp=2.5",
    "XQ2 outp inn e vss npn13G2 Nx=2 selft=0 dtemp=warm",
])
def test_check_frozen_fails_on_one_device_left_out(line):
    text = thermal.frozen(CELL, RISES).splitlines()
    text[2] = line
    with pytest.raises(thermal.ThermalError):
        thermal.check_frozen("\n".join(text))


def test_frozen_refuses_a_missing_rise_or_a_set_switch():
    with pytest.raises(thermal.ThermalError):
        thermal.frozen(CELL, {"amp": {"xq1": 1.0, "xq2": 1.0}})
    with pytest.raises(thermal.ThermalError):
        thermal.frozen(CELL.replace("Nx=2", "Nx=2 selft=1"), RISES)
    with pytest.raises(thermal.ThermalError):
        thermal.frozen("XQ9 a b e vss npn13G2 Nx=1", RISES)


def test_balanced_latches_ties_cross_coupled_collectors_only():
    latch = "\n".join([".subckt latch dp dn vss",
                       "XQa mn dp e vss npn13G2 Nx=1",
                       "XQb mp dn e vss npn13G2 Nx=1",
                       "XQc mn mp h vss npn13G2 Nx=1",
                       "XQd mp mn h vss npn13G2 Nx=1",
                       ".ends latch"])
    text = thermal.balanced_latches(latch).splitlines()
    assert [line for line in text if line.startswith("Rthermal")] == ["Rthermal_balance0 mn mp 1"]
    assert text[-2].startswith("Rthermal") and text[-1] == ".ends latch"


def test_fixture_carries_every_cell_with_an_hbt():
    _, instances = thermal.fixture()
    hot = {path.stem for path in (ROOT / "cells").glob("*.sp")
           if re.search(r"\bnpn13g2\b", path.read_text(), re.IGNORECASE)}
    assert hot and hot <= set(instances)


def test_fixture_holds_inputs_and_phases_balanced():
    lines, _ = thermal.fixture()
    text = "\n".join(lines)
    assert "Rdrvp drv padp 50" in text and "Rdrvn drv padn 50" in text
    for degrees in (0, 45, 90, 135):
        assert f"Rph{degrees}p ph{degrees} ph{degrees}p 50" in text
        assert f"Rph{degrees}n ph{degrees} ph{degrees}n 50" in text
    assert not re.search(r"\bPWL\b|\bPULSE\b|\bSIN\(|time", text, re.IGNORECASE)


# ----------------------------------------------------------------------------
# Operating point output
# ----------------------------------------------------------------------------

RAW = """Title: fixture
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(vcc)\tvoltage
\t1\tv(xa.xq1.t)\tvoltage
\t2\tv(xa.xq2.t)\tvoltage
Values:
 0\t2.500000e+00
\t3.250000e+00
\t2.500000e+00
"""


def test_read_raw_gives_each_value(tmp_path):
    (tmp_path / "op.raw").write_text(RAW)
    values = thermal.read_raw(tmp_path / "op.raw")
    assert values == {"v(vcc)": 2.5, "v(xa.xq1.t)": 3.25, "v(xa.xq2.t)": 2.5}
    assert thermal.node_value(values, "xa.xq1.t") == 3.25
    with pytest.raises(thermal.ThermalError):
        thermal.node_value(values, "xa.xq3.t")


@pytest.mark.parametrize("text", [RAW.replace("Values:", "Valuez:"), RAW.replace("3.250000e+00", "nan?"),
                                  RAW.rsplit("\n", 2)[0], "", RAW.replace("No. Variables: 3", "")])
def test_read_raw_fails_on_a_garbled_file(tmp_path, text):
    (tmp_path / "op.raw").write_text(text)
    with pytest.raises(thermal.ThermalError):
        thermal.read_raw(tmp_path / "op.raw")


def test_read_raw_fails_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        thermal.read_raw(tmp_path / "op.raw")


def test_rises_refuse_a_failed_operating_point():
    cells = thermal.subcircuits(CELL)
    values = {"v(xa.xq1.t)": 3.0, "v(xa.xq2.t)": 2.0, "v(xa.xq3.t)": 1.0}
    table = thermal.rises_from(values, cells, {"amp": ["xa"]})
    assert table[("amp", "xa")] == {"xq1": 3.0, "xq2": 2.0, "xq3": 1.0}
    for bad in (1e6, -40.0):
        with pytest.raises(thermal.ThermalError):
            thermal.rises_from({**values, "v(xa.xq2.t)": bad}, cells, {"amp": ["xa"]})
    with pytest.raises(thermal.ThermalError):
        thermal.rises_from({"v(xa.xq1.t)": 3.0}, cells, {"amp": ["xa"]})


# ----------------------------------------------------------------------------
# Pair difference and cell rises
# ----------------------------------------------------------------------------

def pair_table(first, second):
    """Two instances of amp; xq1 and xq2 share emitter e."""
    return {("amp", "xa"): {"xq1": first[0], "xq2": first[1], "xq3": 9.0},
            ("amp", "xb"): {"xq1": second[0], "xq2": second[1], "xq3": 0.0}}


@pytest.mark.parametrize("first, second, expected, where", [
    ((3.0, 2.7), (5.0, 4.2), 0.8, "xb e"),
    ((5.0, 4.2), (3.0, 2.7), 0.8, "xa e"),
    ((2.7, 3.0), (4.2, 5.0), 0.8, "xb e"),
    ((4.2, 5.0), (2.7, 3.0), 0.8, "xa e"),
])
def test_pair_difference_takes_the_worst_pair_in_either_order(first, second, expected, where):
    worst, found = thermal.pair_difference(thermal.subcircuits(CELL), pair_table(first, second))
    assert worst == pytest.approx(expected)
    assert found == where


def test_pair_difference_ignores_a_device_alone_on_its_emitter():
    worst, _ = thermal.pair_difference(thermal.subcircuits(CELL), pair_table((2.0, 2.0), (1.0, 1.0)))
    assert worst == 0.0


def test_cell_rises_average_the_instances():
    cells = thermal.subcircuits(CELL)
    rises = thermal.cell_rises(cells, pair_table((3.0, 2.0), (5.0, 4.0)))
    assert rises["amp"] == {"xq1": 4.0, "xq2": 3.0, "xq3": 4.5}
    with pytest.raises(thermal.ThermalError):
        thermal.cell_rises(cells, {})


# ----------------------------------------------------------------------------
# Frozen state and the deck
# ----------------------------------------------------------------------------

def corner(monkeypatch, tmp_path, netlist):
    path = tmp_path / "cells.spice"
    path.write_text(netlist)
    header = tmp_path / "corner_header.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for key, value in (("VDD", "1.2"), ("VCC", "2.5"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    monkeypatch.setattr(thermal, "_states", {})
    return path


def test_a_netlist_without_hbts_runs_as_it_stands(monkeypatch, tmp_path):
    path = corner(monkeypatch, tmp_path, ".subckt inv a y vdd vss\n.ends inv\n")
    state = thermal.state()
    assert state.netlist == path and state.devices == 0


def test_every_run_takes_the_frozen_netlist(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path, CELL)
    frozen = tmp_path / "frozen.spice"
    frozen.write_text(CELL)
    seen = {}
    monkeypatch.setattr(thermal, "state", lambda temp=None: thermal.State(27.0, frozen, {}, 0.0, "", 3))

    class Done:
        returncode, stdout, stderr = 0, "", ""

    def fake(command, cwd, **_):
        seen["deck"] = (Path(cwd) / command[-1]).read_text()
        return Done()

    monkeypatch.setattr(spice.subprocess, "run", fake)
    spice.run("deck", "* body")
    assert f".include {frozen}" in seen["deck"].splitlines()
    spice.run("deck", "* body", netlist=tmp_path / "cells.spice")
    assert f".include {tmp_path / 'cells.spice'}" in seen["deck"].splitlines()


def test_figures_need_a_state(monkeypatch):
    monkeypatch.setattr(thermal, "_states", {})
    with pytest.raises(thermal.ThermalError):
        thermal.figures()


# ----------------------------------------------------------------------------
# Frozen against full self-heating
# ----------------------------------------------------------------------------

TIME = np.linspace(0.0, 2e-9, 4001)


def sine(shift=0.0, scale=1.0):
    return TIME, scale * np.sin(2 * np.pi * 2e9 * (TIME - shift))


@pytest.mark.parametrize("shift", [0.3e-12, -0.3e-12, 0.6e-12])
def test_crossing_shift_is_second_minus_first(shift):
    assert thermal.crossing_shift(sine(), sine(shift), 0.1e-9) == pytest.approx(shift, abs=1e-15)
    assert thermal.crossing_shift(sine(shift), sine(), 0.1e-9) == pytest.approx(-shift, abs=1e-15)


def test_crossing_shift_needs_crossings_and_partners():
    flat = (TIME, np.ones_like(TIME))
    with pytest.raises(thermal.ThermalError):
        thermal.crossing_shift(flat, sine(), 0.1e-9)
    with pytest.raises(thermal.ThermalError):
        thermal.crossing_shift(sine(), flat, 0.1e-9)
    with pytest.raises(thermal.ThermalError):
        thermal.crossing_shift(sine(), sine(60e-12), 0.1e-9)
    with pytest.raises(ValueError):
        thermal.crossing_shift((TIME, np.full_like(TIME, np.nan)), sine(), 0.1e-9)


def test_gain_change_in_both_orders():
    assert thermal.gain_change(sine(), sine(scale=1.01), 0.1e-9, 1.9e-9) == pytest.approx(1.0, abs=1e-3)
    assert thermal.gain_change(sine(scale=2.0), sine(), 0.1e-9, 1.9e-9) == pytest.approx(-50.0, abs=1e-3)


def test_gain_change_needs_the_whole_window():
    with pytest.raises(thermal.ThermalError):
        thermal.gain_change(sine(), (TIME[:1000], TIME[:1000]), 0.1e-9, 1.9e-9)
    with pytest.raises(thermal.ThermalError):
        thermal.gain_change((TIME, np.zeros_like(TIME)), sine(), 0.1e-9, 1.9e-9)
    with pytest.raises(thermal.ThermalError):
        thermal.gain_change(sine(), sine(), 1.0e-9, 1.0e-9)


def test_figures_take_the_worst_temperature(monkeypatch, tmp_path):
    states = {27.0: thermal.State(27.0, tmp_path, {"amp": {"xq1": 4.0}}, 0.2, "xa e", 1),
              105.0: thermal.State(105.0, tmp_path, {"amp": {"xq1": 3.0}}, 0.5, "xa e", 1)}
    monkeypatch.setattr(thermal, "_states", states)
    assert thermal.figures("lane") == {"lane_frozen": 1, "lane_frozen_hbts": 1, "lane_pair_rise_k": 0.5,
                                       "lane_hottest_k": 4.0}


def test_check_driver_stands_balanced_until_the_pattern(load_bench):
    bench = load_bench("thermal")
    lines = bench.driver([1, 0, 0, 1])
    sides = {}
    for line in lines:
        if line.startswith("Bdrv"):
            numbers = [float(value) for value in line.split("pwl(time,", 1)[1].rstrip(")").split(",")]
            sides[line.split()[0]] = (numbers[0::2], numbers[1::2])
    times, plus = sides["Bdrvp"]
    _, minus = sides["Bdrvn"]
    assert np.allclose(plus, -np.asarray(minus))
    assert np.interp(bench.START, times, plus) == 0.0 and plus[0] == 0.0
    assert np.interp(bench.START + 0.5 * bench.lane.UI, times, plus) > 0.0
    assert np.interp(bench.START + 1.5 * bench.lane.UI, times, plus) < 0.0


def fake_fixture(monkeypatch, values):
    monkeypatch.setattr(thermal, "fixture", lambda: ([], {"amp": ["xa"]}))
    monkeypatch.setattr(thermal, "operating_point", lambda name, netlist, temp: (values, {"amp": ["xa"]}))


def test_state_freezes_the_netlist_from_the_fixture(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path, CELL)
    fake_fixture(monkeypatch, {"v(xa.xq1.t)": 3.0, "v(xa.xq2.t)": 2.9, "v(xa.xq3.t)": 1.0})
    state = thermal.state()
    assert state.devices == 3 and state.pair_rise_k == pytest.approx(0.1)
    assert "dtemp=2.9000" in state.netlist.read_text()
    assert thermal.state() is state


def test_state_refuses_an_unbalanced_fixture(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path, CELL)
    fake_fixture(monkeypatch, {"v(xa.xq1.t)": 3.0, "v(xa.xq2.t)": 1.5, "v(xa.xq3.t)": 1.0})
    for _ in range(2):
        with pytest.raises(thermal.ThermalError):
            thermal.state()
