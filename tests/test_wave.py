# ============================================================================
# tests/test_wave.py : edges, duty cycle and sampling
# ============================================================================
import numpy as np
import pytest

from fanburst import wave


def square(duty, period=800e-12, cycles=6, points=4000):
    time = np.linspace(0, cycles * period, points * cycles)
    phase = (time % period) / period
    return time, np.where(phase < duty, 1.0, -1.0)


def test_crossings_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([-1.0, 1.0, -1.0, 1.0])
    assert np.allclose(wave.crossings(time, value, 0, +1), [0.5, 2.5])
    assert np.allclose(wave.crossings(time, value, 0, -1), [1.5])
    assert np.allclose(wave.crossings(time, value, 0.5, +1), [0.75, 2.75])


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.7])
def test_duty_cycle_known(duty):
    time, value = square(duty)
    assert wave.duty_cycle(time, value) == pytest.approx(100 * duty, abs=0.5)


def test_duty_cycle_inverted_is_complement():
    time, value = square(0.3)
    assert wave.duty_cycle(time, -value) == pytest.approx(70, abs=0.5)


def test_sample_threshold_and_range():
    time = np.linspace(0, 1, 11)
    value = np.where(time < 0.5, -0.2, 0.2)
    assert wave.sample(time, value, [0.1, 0.9]).tolist() == [0, 1]
    assert wave.sample(time, value, [0.9], threshold=0.3).tolist() == [0]
    with pytest.raises(ValueError):
        wave.sample(time, value, [1.5])


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        wave.duty_cycle([0.0], [1.0])
    with pytest.raises(ValueError):
        wave.crossings([0, 1, 2], [0, np.nan, 1])
    time, value = square(0.5, cycles=1)
    with pytest.raises(ValueError):
        wave.duty_cycle(time[: len(time) // 2], value[: len(time) // 2])


def test_time_average_weights_by_time_not_points():
    # 1 for 1 ns on ten points, then 3 for 3 ns on two: 2.5 by time, 1.33 by points
    time = np.r_[np.linspace(0, 1e-9, 10), 1.000001e-9, 4e-9]
    value = np.r_[np.ones(10), 3.0, 3.0]
    assert wave.time_average(time, value) == pytest.approx(2.5, rel=1e-4)
    assert wave.time_average(time, value, start=1.0000005e-9) == pytest.approx(3.0)


@pytest.mark.parametrize("time, value, start", [
    ([0.0, 1.0], [1.0, np.nan], None),
    ([0.0, 1.0, 2.0], [1.0, 2.0], None),
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], 5.0),
])
def test_time_average_refuses_garbled_input(time, value, start):
    with pytest.raises(ValueError):
        wave.time_average(time, value, start)
