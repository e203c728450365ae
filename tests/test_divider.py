# ============================================================================
# tests/test_divider.py : smooth bench clock of the divider bench
# ============================================================================
import numpy as np
import pytest



@pytest.fixture(scope="module")
def bench(load_bench):
    return load_bench("divider")


def level(bench, crossing, time):
    text = bench.clock_shape(crossing).replace("^", "**")
    return eval(text, {"sqrt": np.sqrt, "sin": np.sin, "max": np.maximum, "time": time})


def crossing_times(time, value, threshold, direction):
    above = value > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[np.sign(value[index + 1] - value[index]) == direction]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_clock_crosses_where_the_ramp_did(bench):
    time = np.arange(0, 3e-9, 0.05e-12)
    value = level(bench, 1.5125e-9, time)
    rising = crossing_times(time, value, 0.0, +1)
    falling = crossing_times(time, value, 0.0, -1)
    assert rising[:3] == pytest.approx([1.5125e-9, 1.9125e-9, 2.3125e-9], abs=0.05e-12)
    assert falling[:2] == pytest.approx([1.7125e-9, 2.1125e-9], abs=0.05e-12)


@pytest.mark.parametrize("direction", [+1, -1])
def test_clock_edge_is_twenty_ps_ten_to_ninety(bench, direction):
    time = np.arange(1.4e-9, 2.0e-9, 0.02e-12)
    value = level(bench, 1.5125e-9, time)
    low = crossing_times(time, value, -0.8, direction)[0]
    high = crossing_times(time, value, 0.8, direction)[0]
    assert direction * (high - low) == pytest.approx(20e-12, abs=0.1e-12)


def test_clock_follows_the_linear_ramp(bench):
    offset = np.arange(-40e-12, 40e-12, 0.1e-12)
    value = level(bench, 1.5125e-9, 1.5125e-9 + offset)
    ramp = np.clip(offset / 12.5e-12, -1, 1)
    assert np.max(np.abs(value - ramp)) < 0.12


def test_clock_holds_low_before_its_first_edge(bench):
    time = np.array([0.0, 0.5e-9, 1.4e-9])
    assert level(bench, 1.5125e-9, time) == pytest.approx([-1, -1, -1], abs=1e-6)
    assert level(bench, 1.5125e-9, np.array([1.6125e-9]))[0] == pytest.approx(1, abs=1e-6)
