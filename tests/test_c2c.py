# ============================================================================
# tests/test_c2c.py : smooth sources of the c2c data deck
# ============================================================================
import numpy as np
import pytest

from fanburst import stimulus

PERIOD = 800e-12
EDGE   = 40e-12
START  = 0.4e-9
LEVELS = [0, 1, 1, 0, 1, 0, 0, 1]


@pytest.fixture(scope="module")
def bench(load_bench):
    return load_bench("c2c")


def smooth(bench, time, levels=LEVELS):
    text = bench.smooth_levels(levels, PERIOD, EDGE, START).replace("^", "**")
    return eval(text, {"sqrt": np.sqrt, "time": time})


def linear(time, levels=LEVELS):
    points = stimulus.levels_pwl(levels, PERIOD, EDGE, START, "1", "0").split()
    knots = [float(text[:-1]) * 1e-12 for text in points[0::2]]
    return np.interp(time, knots, [float(text) for text in points[1::2]])


def crossings(time, value, threshold):
    above = value > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# ----------------------------------------------------------------------------
# Smooth stream against the PWL stream
# ----------------------------------------------------------------------------

def test_crossings_match_the_pwl_stream(bench):
    time = np.arange(0, 7.5e-9, 0.05e-12)
    got = crossings(time, smooth(bench, time), 0.5)
    want = crossings(time, linear(time), 0.5)
    assert got.size == want.size == 5
    assert got == pytest.approx(want, abs=0.05e-12)
    assert want[0] == pytest.approx(START + PERIOD + EDGE / 2)


@pytest.mark.parametrize("rising", [True, False])
def test_edges_keep_the_ten_to_ninety_time(bench, rising):
    time = np.arange(1.1e-9, 1.4e-9, 0.01e-12) + (0 if rising else 1.6e-9)
    value = smooth(bench, time)
    first, second = (0.1, 0.9) if rising else (0.9, 0.1)
    edge = crossings(time, value, second)[0] - crossings(time, value, first)[0]
    assert edge == pytest.approx(0.8 * EDGE, abs=0.1e-12)


def test_stream_follows_the_pwl_stream(bench):
    time = np.arange(0, 7.5e-9, 0.1e-12)
    assert np.max(np.abs(smooth(bench, time) - linear(time))) < 0.1
    settled = np.abs(time - (START + PERIOD * np.round((time - START) / PERIOD))) > 150e-12
    assert np.max(np.abs(smooth(bench, time) - linear(time))[settled]) < 2e-3


def test_stream_starting_high_starts_high(bench):
    assert smooth(bench, np.array([0.0]), [1, 0])[0] == pytest.approx(1, abs=1e-5)


def test_empty_stream_fails(bench):
    with pytest.raises(ValueError):
        bench.smooth_levels([], PERIOD, EDGE, START)
