# ============================================================================
# tests/test_asymmetry.py : slicing level and rise-to-fall skew
# ============================================================================
import numpy as np
import pytest

from fanburst import asymmetry, prbs
from fanburst.asymmetry import Asymmetry

UI    = 100e-12
RAMP  = 30e-12
SWING = 0.1


def nrz(bits, rise_at=0.0, fall_at=0.0, offset=0.0, start=0.0):
    """Linear-edged NRZ whose rising and falling ramps are centred
    rise_at and fall_at after each bit boundary."""
    points = [(start, offset + (SWING if bits[0] else -SWING))]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        centre = start + index * UI + (rise_at if bits[index] else fall_at)
        old = offset + (SWING if bits[index - 1] else -SWING)
        new = offset + (SWING if bits[index] else -SWING)
        points += [(centre - RAMP / 2, old), (centre + RAMP / 2, new)]
    points.append((start + len(bits) * UI + UI, points[-1][1]))
    time, value = np.array(points).T
    return time, value


BITS = np.r_[prbs.preamble(8), prbs.prbs7(64)]
STARTS = 8 * UI + 50e-12 + np.arange(60) * UI


# ----------------------------------------------------------------------------
# Skew
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rise_at, fall_at, skew", [(20e-12, 27e-12, 7e-12),
                                                    (27e-12, 20e-12, -7e-12)])
def test_skew_is_falling_minus_rising(rise_at, fall_at, skew):
    time, value = nrz(BITS, rise_at, fall_at)
    found = asymmetry.edge_skew(time, value, 8 * UI, time[-1], UI)
    assert found == pytest.approx(skew, abs=0.05e-12)


def test_skew_across_the_ui_boundary():
    time, value = nrz(BITS, 96e-12, 103e-12)
    found = asymmetry.edge_skew(time, value, 8 * UI, time[-1], UI)
    assert found == pytest.approx(7e-12, abs=0.05e-12)


def test_skew_from_an_offset_at_zero():
    # An offset of a tenth of the swing moves each crossing by a tenth of
    # half the ramp, rising edges late and falling ones early.
    time, value = nrz(BITS, 20e-12, 20e-12, offset=0.01)
    found = asymmetry.edge_skew(time, value, 8 * UI, time[-1], UI)
    assert found == pytest.approx(2 * 0.1 * RAMP / 2, abs=0.05e-12)
    level = asymmetry.edge_skew(time, value, 8 * UI, time[-1], UI, level=0.01)
    assert level == pytest.approx(0.0, abs=0.05e-12)


def test_skew_rejects_garbled_input():
    time, value = nrz(BITS, 20e-12, 27e-12)
    with pytest.raises(ValueError):
        asymmetry.edge_skew(time, value, 8 * UI, 9 * UI, UI)
    broken = value.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        asymmetry.edge_skew(time, broken, 8 * UI, time[-1], UI)
    with pytest.raises(ValueError):
        asymmetry.edge_skew(time[:-1], value, 8 * UI, time[-1], UI)
    with pytest.raises(ValueError):
        asymmetry.edge_skew(time, np.full(time.size, 0.1), 0.0, time[-1], UI)
    with pytest.raises(ValueError):
        asymmetry.edge_skew(time, value, time[-1], 8 * UI, UI)


def test_skew_needs_an_eye():
    rng = np.random.default_rng(7)
    edges = np.sort(rng.uniform(0, 60 * UI, 80))
    time = np.r_[0.0, edges, 61 * UI]
    value = np.where(np.arange(time.size) % 2, SWING, -SWING)
    with pytest.raises(ValueError):
        asymmetry.edge_skew(time, value, 0.0, 61 * UI, UI)


# ----------------------------------------------------------------------------
# Slicing level
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.015, -0.015])
def test_level_follows_the_offset(offset):
    time, value = nrz(BITS, 20e-12, 20e-12, offset=offset)
    level = asymmetry.slicing_level(time, value, STARTS, UI)
    assert level == pytest.approx(offset, abs=1.5e-3)


def test_measure_gives_both_figures():
    time, value = nrz(BITS, 20e-12, 20e-12, offset=0.015)
    found = asymmetry.measure(time, value, STARTS, UI)
    assert found.level_v == pytest.approx(0.015, abs=1.5e-3)
    assert found.skew_s == pytest.approx(0.15 * RAMP, abs=0.05e-12)
    assert asymmetry.measure(time, value, STARTS, UI, level=0.015).skew_s == \
        pytest.approx(0.0, abs=0.05e-12)


def test_level_rejects_a_flat_wave():
    time, value = nrz(BITS)
    with pytest.raises(ValueError):
        asymmetry.slicing_level(time, np.zeros(time.size), STARTS, UI)
    with pytest.raises(ValueError):
        asymmetry.slicing_level(time, value, STARTS[:3], UI)


# ----------------------------------------------------------------------------
# Pattern and complement
# ----------------------------------------------------------------------------

def test_balanced_keeps_the_circuit_part():
    pattern = Asymmetry(0.020, 4.2e-12)
    complement = Asymmetry(-0.018, -3.8e-12)
    found = asymmetry.balanced(pattern, complement)
    assert found.level_v == pytest.approx(0.001)
    assert found.skew_s == pytest.approx(0.2e-12)
    swapped = asymmetry.balanced(complement, pattern)
    assert swapped == found


def test_balanced_removes_the_pattern_part():
    # A symmetric path turns the complement into the negated waveform, so
    # a skew and offset that come from the pattern cancel.
    time, value = nrz(BITS, 20e-12, 26e-12, offset=0.01)
    pattern = asymmetry.measure(time, value, STARTS, UI)
    complement = asymmetry.measure(time, -value, STARTS, UI)
    assert pattern.skew_s > 5e-12
    found = asymmetry.balanced(pattern, complement)
    assert found.level_v == pytest.approx(0.0, abs=1e-4)
    assert found.skew_s == pytest.approx(0.0, abs=0.01e-12)


def test_balanced_keeps_the_circuit_skew():
    # Falling edges 6 ps late whatever the pattern
    time, value = nrz(BITS, 20e-12, 26e-12)
    pattern = asymmetry.measure(time, value, STARTS, UI)
    time_c, value_c = nrz(1 - BITS, 20e-12, 26e-12)
    complement = asymmetry.measure(time_c, value_c, STARTS, UI)
    assert asymmetry.balanced(pattern, complement).skew_s == pytest.approx(6e-12, abs=0.05e-12)
    early_c = nrz(1 - BITS, 26e-12, 20e-12)
    early = asymmetry.measure(*nrz(BITS, 26e-12, 20e-12), STARTS, UI)
    assert asymmetry.balanced(early, asymmetry.measure(*early_c, STARTS, UI)).skew_s == \
        pytest.approx(-6e-12, abs=0.05e-12)


def test_balanced_rejects_non_finite_figures():
    with pytest.raises(ValueError):
        asymmetry.balanced(Asymmetry(np.nan, 0.0), Asymmetry(0.0, 0.0))


# ----------------------------------------------------------------------------
# Input offset
# ----------------------------------------------------------------------------

SWEEP = np.linspace(-0.05, 0.05, 101)


@pytest.mark.parametrize("offset", [0.0073, -0.0073])
def test_offset_is_the_input_that_nulls_the_output(offset):
    output = 0.27 * np.tanh(20 * (SWEEP - offset))
    assert asymmetry.input_offset(SWEEP, output) == pytest.approx(offset, abs=0.05e-3)
    assert asymmetry.input_offset(SWEEP[::-1], output[::-1]) == pytest.approx(offset, abs=0.05e-3)


def test_offset_keeps_the_sign_of_an_inverting_stage():
    output = -0.27 * np.tanh(20 * (SWEEP - 0.004))
    assert asymmetry.input_offset(SWEEP, output) == pytest.approx(0.004, abs=0.05e-3)


def test_offset_rejects_garbled_sweeps():
    output = 0.27 * np.tanh(20 * (SWEEP - 0.004))
    with pytest.raises(ValueError):
        asymmetry.input_offset(SWEEP, np.full(SWEEP.size, 0.2))
    with pytest.raises(ValueError):
        asymmetry.input_offset(SWEEP, 0.27 * np.sin(200 * SWEEP))
    with pytest.raises(ValueError):
        asymmetry.input_offset(SWEEP[:-1], output)
    broken = output.copy()
    broken[40] = np.nan
    with pytest.raises(ValueError):
        asymmetry.input_offset(SWEEP, broken)
    with pytest.raises(ValueError):
        asymmetry.input_offset(np.r_[SWEEP[:50], SWEEP[49:]], np.r_[output[:50], output[49:]])


# ----------------------------------------------------------------------------
# Both ends of the temperature range
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, worse", [(2.0, -5.0, -5.0), (-5.0, 2.0, -5.0),
                                                  (3.0, 1.0, 3.0), (1.0, 3.0, 3.0)])
def test_worse_offset_keeps_the_sign(first, second, worse):
    assert asymmetry.worse_offset(first, second) == worse


def test_worst_of_ends_in_both_orders():
    cold = {"errors": 0, "margin_mv": 150.0, "offset_mv": -4.0, "bits": 128}
    hot = {"errors": 2, "margin_mv": 90.0, "offset_mv": 6.0}
    for first, second in ((cold, hot), (hot, cold)):
        worst = asymmetry.worst_of_ends(dict(first, bits=128), second)
        assert worst["errors"] == 2
        assert worst["margin_mv"] == 90.0
        assert worst["offset_mv"] == 6.0
        assert worst["bits"] == 128


def test_worst_of_ends_with_the_offset_only():
    corner = {"errors": 1, "margin_mv": 80.0, "offset_mv": 2.0}
    worst = asymmetry.worst_of_ends(corner, {"offset_mv": -3.0})
    assert worst == {"errors": 1, "margin_mv": 80.0, "offset_mv": -3.0}


def test_worst_of_ends_rejects_garbled_figures():
    with pytest.raises(ValueError):
        asymmetry.worse_offset(np.nan, 1.0)
    with pytest.raises(KeyError):
        asymmetry.worst_of_ends({"margin_mv": 80.0, "offset_mv": 2.0}, {"errors": 0})
