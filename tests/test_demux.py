# ============================================================================
# tests/test_demux.py : supply ramp of the demux bench
# ============================================================================
import re

import numpy as np
import pytest



@pytest.fixture(scope="module")
def bench(load_bench):
    return load_bench("demux")


def ramp_points(text, supply):
    pairs = re.findall(r"(\S+)p \{" + supply + r"\*(\S+)\}", text)
    assert len(pairs) == len(text.split()) // 2
    return np.array([float(time) * 1e-12 for time, _ in pairs]), np.array([float(scale) for _, scale in pairs])


def test_ramp_points_every_step_up_to_the_clock_start(bench):
    time, _ = ramp_points(bench.supply_ramp("vcc"), "vcc")
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(bench.CLOCK_START)
    assert np.allclose(np.diff(time), bench.RAMP_POINT)


def test_ramp_is_one_straight_line_then_flat(bench):
    time, scale = ramp_points(bench.supply_ramp("vdd"), "vdd")
    assert np.allclose(scale, np.minimum(time / bench.RAMP, 1.0), atol=1e-4)
    assert scale[np.argmin(np.abs(time - 0.5e-9))] == pytest.approx(0.5)
    assert np.all(scale[time >= bench.RAMP] == 1.0)


def test_ramp_names_its_supply(bench):
    text = bench.supply_ramp("vdd")
    assert "vcc" not in text
    assert text.count("{vdd*") == len(text.split()) // 2
