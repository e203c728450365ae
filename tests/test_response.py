# ============================================================================
# tests/test_response.py : return loss, boost and code figures
# ============================================================================
import numpy as np
import pytest

from fanburst import response


def shunt_rc(freq, resistance=100.0, capacitance=75e-15):
    admittance = 1 / resistance + 2j * np.pi * freq * capacitance
    return 1 / admittance


def zero_pole(freq, zero=1e9, pole=10e9):
    s = 2j * np.pi * freq
    return (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole))


FREQ = np.linspace(1e6, 5e9, 501)
LOGFREQ = np.logspace(6, 10.5, 451)


# ----------------------------------------------------------------------------
# Return loss
# ----------------------------------------------------------------------------

def test_return_loss_known():
    # 100 ohm || 75 fF at 5 GHz: |gamma| = wRC / |2 + jwRC|
    x = 2 * np.pi * 5e9 * 100 * 75e-15
    expected = -20 * np.log10(x / np.hypot(2, x))
    assert response.return_loss_db(FREQ, shunt_rc(FREQ)) == pytest.approx(expected, abs=0.01)


def test_return_loss_resistor_error():
    # 90 ohm flat: |gamma| = 10 / 190, 25.6 dB
    value = np.full(FREQ.shape, 90.0 + 0j)
    assert response.return_loss_db(FREQ, value) == pytest.approx(25.58, abs=0.01)


def test_return_loss_takes_worst_in_either_order():
    low_bad = np.where(FREQ < 1e9, 60.0, 100.0) + 0j
    high_bad = np.where(FREQ > 4e9, 60.0, 98.0) + 0j
    expected = -20 * np.log10(40 / 160)
    assert response.return_loss_db(FREQ, low_bad) == pytest.approx(expected, abs=0.01)
    assert response.return_loss_db(FREQ, high_bad) == pytest.approx(expected, abs=0.01)


def test_return_loss_ignores_points_above_stop():
    freq = np.linspace(1e6, 10e9, 1001)
    value = np.where(freq > 5e9, 10.0, 100.0) + 0j
    assert response.return_loss_db(freq, value) == float("inf")


@pytest.mark.parametrize("freq, value", [
    (np.array([]), np.array([])),
    (np.linspace(1e6, 4e9, 11), np.full(11, 100.0 + 0j)),
    (np.linspace(1e8, 5e9, 11), np.full(11, 100.0 + 0j)),
    (np.linspace(1e6, 5e9, 11), np.full(10, 100.0 + 0j)),
    (np.linspace(1e6, 5e9, 3), np.array([100.0, np.nan, 100.0])),
])
def test_return_loss_bad_input_fails(freq, value):
    with pytest.raises(ValueError):
        response.return_loss_db(freq, value)


# ----------------------------------------------------------------------------
# Boost
# ----------------------------------------------------------------------------

def test_boost_known():
    # zero at 1 GHz, pole at 10 GHz: |1 + 5j| / |1 + 0.5j| at 5 GHz
    expected = 20 * np.log10(np.hypot(1, 5) / np.hypot(1, 0.5))
    value = zero_pole(LOGFREQ)
    assert response.boost_db(LOGFREQ, value) == pytest.approx(expected, abs=0.05)


def test_boost_sign_of_a_rolloff():
    value = 1 / zero_pole(LOGFREQ)
    assert response.boost_db(LOGFREQ, value) < -9


def test_boost_scales_out_dc_gain():
    value = zero_pole(LOGFREQ)
    assert response.boost_db(LOGFREQ, 0.3 * value) == pytest.approx(
        response.boost_db(LOGFREQ, value), abs=1e-9)


def test_boost_fails_without_dc_or_5ghz():
    with pytest.raises(ValueError):
        response.boost_db(np.logspace(8, 10.5, 51), zero_pole(np.logspace(8, 10.5, 51)))
    with pytest.raises(ValueError):
        response.boost_db(np.logspace(6, 9.5, 51), zero_pole(np.logspace(6, 9.5, 51)))
    with pytest.raises(ValueError):
        response.boost_db(LOGFREQ, np.where(LOGFREQ > 1e9, np.inf, 1.0))


def test_bandwidth_one_pole():
    value = 1 / (1 + 1j * LOGFREQ / 7e9)
    assert response.bandwidth_hz(LOGFREQ, value) == pytest.approx(7e9, rel=0.01)


def test_bandwidth_fails_when_flat():
    with pytest.raises(ValueError):
        response.bandwidth_hz(LOGFREQ, np.ones(LOGFREQ.shape))


# ----------------------------------------------------------------------------
# Code figures
# ----------------------------------------------------------------------------

def test_code_figures_known():
    figures = response.code_figures([-0.5, 1.5, 4.0, 4.5, 8.0, 10.0, 13.0, 15.0])
    assert figures == pytest.approx({"boost_min_db": -0.5, "boost_max_db": 15.0,
                                     "codes": 7, "step_max_db": 3.5})


def test_code_figures_step_in_either_order():
    rising = response.code_figures([0.0, 2.0, 8.0, 9.0])
    falling = response.code_figures([9.0, 8.0, 2.0, 0.0])
    assert rising["step_max_db"] == pytest.approx(6.0)
    assert falling["step_max_db"] == pytest.approx(6.0)
    assert rising["codes"] == falling["codes"] == 4


def test_code_figures_counts_only_real_steps():
    assert response.code_figures([0.0, 0.5, 0.9, 1.2])["codes"] == 1
    assert response.code_figures([0.0, 1.0, 1.5, 2.6])["codes"] == 3


@pytest.mark.parametrize("boosts", [[], [3.0], [0.0, np.nan, 2.0]])
def test_code_figures_bad_input_fails(boosts):
    with pytest.raises(ValueError):
        response.code_figures(boosts)
