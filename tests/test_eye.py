# ============================================================================
# tests/test_eye.py : eye height, width and centre
# ============================================================================
import numpy as np
import pytest

from fanburst import eye

UI = 100e-12
STEP = 0.25e-12


def trapezoid(bits, high=0.2, low=-0.2, edge=20e-12, jitter=10e-12, early=None):
    """NRZ with linear edges centred on the bit boundaries.

    Edges at even boundaries come jitter late and at odd ones jitter early,
    unless early names the boundaries that come early.
    """
    bits = np.asarray(bits)
    time = np.arange(0, (bits.size + 1) * UI, STEP)
    value = np.full(time.size, high if bits[0] else low)
    for index in range(1, bits.size):
        if bits[index] == bits[index - 1]:
            continue
        if early is None:
            shift = jitter if index % 2 == 0 else -jitter
        else:
            shift = -jitter if early(index) else jitter
        ramp = np.clip((time - (index * UI + shift - edge / 2)) / edge, 0, 1)
        value += (high - low) * ramp * (1 if bits[index] else -1)
    return time, value


def random_bits(count=200, seed=7):
    return np.random.default_rng(seed).integers(0, 2, count)


def starts_for(bits, shift=-30e-12, skip=4):
    return np.arange(skip, len(bits) - 2) * UI + shift


# ----------------------------------------------------------------------------
# Known eyes
# ----------------------------------------------------------------------------

def test_trapezoid_eye():
    bits = random_bits()
    time, value = trapezoid(bits)
    result = eye.measure(time, value, starts_for(bits))
    assert result.height_mv == pytest.approx(400, abs=2)
    assert result.width_ui == pytest.approx(0.80, abs=0.01)
    assert result.level_v == pytest.approx(0.0, abs=0.005)
    assert result.centre_s == pytest.approx(80e-12, abs=1e-12)


def test_centre_follows_the_period_starts():
    bits = random_bits()
    time, value = trapezoid(bits)
    assert eye.centre(time, value, starts_for(bits, shift=-30e-12)) == pytest.approx(80e-12, abs=1e-12)
    assert eye.centre(time, value, starts_for(bits, shift=+20e-12)) == pytest.approx(30e-12, abs=1e-12)
    # An eye centred on the period boundary wraps to an offset near 0
    assert eye.centre(time, value, starts_for(bits, shift=-50e-12)) % UI == pytest.approx(0.0, abs=1e-12) \
        or eye.centre(time, value, starts_for(bits, shift=-50e-12)) == pytest.approx(UI, abs=1e-12)


def test_offset_moves_the_slicing_level():
    bits = random_bits()
    time, value = trapezoid(bits)
    result = eye.measure(time, value + 0.05, starts_for(bits))
    assert result.level_v == pytest.approx(0.05, abs=0.005)
    assert result.height_mv == pytest.approx(400, abs=2)
    assert result.width_ui == pytest.approx(0.80, abs=0.01)


def test_width_narrows_away_from_the_best_level():
    bits = random_bits()
    time, value = trapezoid(bits)
    at_zero = eye.opening(time, value, starts_for(bits), 0.0)
    at_half = eye.opening(time, value, starts_for(bits), 0.1)
    assert at_zero.width_ui == pytest.approx(0.80, abs=0.01)
    # Edges of 0.4 V over 20 ps cross 0.1 V 5 ps off their centre
    assert at_half.width_ui == pytest.approx(0.70, abs=0.01)


@pytest.mark.parametrize("first_small", [True, False])
def test_height_takes_the_smallest_one_in_either_order(first_small):
    bits = random_bits()
    half = len(bits) // 2
    time, value = trapezoid(bits)
    late = time >= half * UI
    small = ~late if first_small else late
    value = np.where(small & (value > 0), 0.75 * value, value)
    result = eye.measure(time, value, starts_for(bits))
    assert result.height_mv == pytest.approx(350, abs=3)


@pytest.mark.parametrize("early_first", [True, False])
def test_width_takes_the_worst_edges_in_either_order(early_first):
    bits = random_bits()
    half = len(bits) // 2

    def early(index):
        return (index < half) == early_first

    time, value = trapezoid(bits, jitter=15e-12, early=early)
    result = eye.measure(time, value, starts_for(bits))
    assert result.width_ui == pytest.approx(0.70, abs=0.01)
    assert result.centre_s == pytest.approx(80e-12, abs=1e-12)


def test_noise_has_no_open_eye():
    time = np.arange(0, 50 * UI, STEP)
    value = np.random.default_rng(3).normal(0, 0.1, time.size)
    result = eye.measure(time, value, np.arange(2, 45) * UI)
    assert result.width_ui < 0.05


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_too_short_or_too_few_periods_fail():
    bits = random_bits(40)
    time, value = trapezoid(bits)
    with pytest.raises(ValueError):
        eye.measure(time, value, np.arange(30, 45) * UI)
    with pytest.raises(ValueError):
        eye.measure(time, value, np.arange(4, 10) * UI)


def test_garbled_input_fails():
    bits = random_bits(40)
    time, value = trapezoid(bits)
    starts = starts_for(bits)
    broken = value.copy()
    broken[1000] = np.nan
    with pytest.raises(ValueError):
        eye.measure(time, broken, starts)
    with pytest.raises(ValueError):
        eye.measure(time, value[:-10], starts)
    with pytest.raises(ValueError):
        eye.measure(time, value, starts[::-1])
    with pytest.raises(ValueError):
        eye.measure(time, np.zeros_like(value), starts)
    with pytest.raises(ValueError):
        eye.opening(time, value, starts, 0.5)


def test_one_sided_data_fails():
    bits = np.r_[np.zeros(4, int), np.ones(196, int)]
    time, value = trapezoid(bits)
    with pytest.raises(ValueError):
        eye.measure(time, value, starts_for(bits))


# ----------------------------------------------------------------------------
# Centre of bit 0
# ----------------------------------------------------------------------------

def test_bit_centre_known_answer():
    bits = random_bits(120)
    time, value = trapezoid(bits, jitter=0.0)
    # bit k is centred at (k + 0.5) UI; starts a little off the boundaries
    starts = np.arange(10, 110) * UI + 20e-12
    assert eye.bit_centre(time, value, starts, bits, 10) == pytest.approx(50e-12, abs=1e-12)


@pytest.mark.parametrize("shift", [UI, -UI])
def test_bit_centre_follows_a_whole_bit_slip(shift):
    bits = random_bits(120)
    time, value = trapezoid(bits, jitter=0.0)
    # the same waveform a bit later or earlier moves bit 0 by a whole UI
    starts = np.arange(10, 110) * UI + 20e-12 + shift
    found = eye.bit_centre(time + shift, value, starts, bits, 10)
    assert found == pytest.approx(50e-12 + shift, abs=1e-12)


def test_bit_centre_refuses_wrong_bits():
    bits = random_bits(120)
    time, value = trapezoid(bits, jitter=0.0)
    starts = np.arange(10, 110) * UI + 20e-12
    with pytest.raises(ValueError):
        eye.bit_centre(time, value, starts, 1 - bits, 10)
    with pytest.raises(ValueError):
        eye.bit_centre(time, value, starts, np.full(120, 2), 10)
    with pytest.raises(ValueError):
        eye.bit_centre(time, value, starts, bits, 30)


def test_measure_slices_the_data_eye_not_a_band_of_runs():
    bits = random_bits(300)
    time, value = trapezoid(bits, jitter=0.0)
    # the second and later ones of a run rise 0.3 V higher, as with too little boost
    runs = np.r_[0, (bits[1:] == 1) & (bits[:-1] == 1)].astype(float)
    value = value + np.interp(time, (np.arange(bits.size) + 0.5) * UI, 0.3 * runs)
    starts = np.arange(10, 290) * UI + 0.5 * UI - 50e-12
    found = eye.measure(time, value, starts)
    assert abs(found.level_v) < 0.05
