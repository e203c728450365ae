# ============================================================================
# tests/test_measure.py : eye centre, decisions and bias errors
# ============================================================================
import numpy as np
import pytest

from fanburst import measure, prbs
from fanburst.spice import SimulationError

UI         = 100e-12
BIT        = 800e-12
EDGE       = 40e-12
START      = 0.4e-9
LEAD_BITS  = 8
SKIP_WORDS = 3
VDD        = 1.2


def steps(changes, initial, high, low, width, stop):
    """Piecewise-linear wave that moves to each new level over width,
    centred on the change time."""
    level = initial
    points = [(0.0, high if level else low)]
    for time, new in changes:
        points += [(time - width / 2, high if level else low),
                   (time + width / 2, high if new else low)]
        level = new
    points.append((stop, high if level else low))
    time, value = np.array(points).T
    return time, value


def toggles(edges, stop):
    changes = [(time, (index + 1) % 2) for index, time in enumerate(edges)]
    return steps(changes, 0, 0.1, -0.1, 2e-12, stop)


# ----------------------------------------------------------------------------
# Eye centre
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("phase, centre", [(20e-12, 70e-12), (70e-12, 20e-12)])
def test_eye_centre_is_half_a_ui_from_the_crossings(phase, centre):
    time, value = toggles(np.arange(20) * UI + phase, 21 * UI)
    assert measure.eye_centre(time, value, 0.0, UI) == pytest.approx(centre, abs=0.1e-12)


def test_eye_centre_averages_across_the_ui_boundary():
    jitter = np.where(np.arange(20) % 2, 3e-12, -3e-12)
    time, value = toggles(np.arange(1, 21) * UI + jitter, 22 * UI)
    assert measure.eye_centre(time, value, 0.0, UI) == pytest.approx(50e-12, abs=0.1e-12)


def test_eye_centre_ignores_crossings_before_start():
    early = np.arange(10) * UI + 20e-12
    late = np.arange(10, 30) * UI + 60e-12
    time, value = toggles(np.concatenate([early, late]), 31 * UI)
    assert measure.eye_centre(time, value, 10 * UI, UI) == pytest.approx(10e-12, abs=0.1e-12)


def test_eye_centre_needs_eight_crossings():
    time, value = toggles(np.arange(8) * UI + 20e-12, 9 * UI)
    assert measure.eye_centre(time, value, 0.0, UI) == pytest.approx(70e-12, abs=0.1e-12)
    with pytest.raises(SimulationError):
        measure.eye_centre(time, value, 1.5 * UI, UI)
    with pytest.raises(SimulationError):
        measure.eye_centre(time, np.full(time.size, 0.1), 0.0, UI)


def test_eye_centre_rejects_garbled_wave():
    time, value = toggles(np.arange(20) * UI + 20e-12, 21 * UI)
    value[5] = np.nan
    with pytest.raises(ValueError):
        measure.eye_centre(time, value, 0.0, UI)
    with pytest.raises(ValueError):
        measure.eye_centre(time[:-1], value, 0.0, UI)


# ----------------------------------------------------------------------------
# Converted data stream
# ----------------------------------------------------------------------------

def stream():
    return np.concatenate([prbs.preamble(LEAD_BITS), prbs.prbs7(60)])


def cmos_copy(bits, delay):
    """Output table of a converter that copies bits after delay."""
    changes = [(START + index * BIT + EDGE / 2 + delay, bits[index])
               for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    stop = START + (len(bits) + 1) * BIT
    time, out = steps(changes, bits[0], VDD, 0.0, 30e-12, stop)
    return {"time": time, "out": out}


def decide(bits, table):
    return measure.data_errors(bits, table, VDD, START, BIT, EDGE, LEAD_BITS)


@pytest.mark.parametrize("delay", [250e-12, 500e-12])
def test_data_errors_clean_copy(delay):
    bits = stream()
    errors, count, found = decide(bits, cmos_copy(bits, delay))
    assert (errors, count) == (0, len(bits) - LEAD_BITS)
    assert found == pytest.approx(delay, abs=1e-15)


def test_data_errors_counts_one_wrong_bit():
    bits = stream()
    wrong = bits.copy()
    wrong[30] ^= 1
    errors, _, found = decide(bits, cmos_copy(wrong, 300e-12))
    assert errors == 1
    assert found == pytest.approx(300e-12, abs=1e-15)


def test_data_errors_inverted_output_fails():
    bits = stream()
    errors, count, _ = decide(bits, cmos_copy(1 - bits, 300e-12))
    assert errors > count // 4


def test_data_errors_rejects_delay_beyond_one_bit():
    bits = np.array([1, 1, 0, 0] * 20, dtype=np.int8)
    with pytest.raises(SimulationError):
        decide(bits, cmos_copy(bits, 1.5 * BIT))


def test_data_errors_rejects_missing_output():
    bits = stream()
    table = cmos_copy(bits, 300e-12)
    with pytest.raises(SimulationError):
        decide(bits, {"time": table["time"], "out": np.zeros(table["time"].size)})
    with pytest.raises(KeyError):
        decide(bits, {"time": table["time"]})
    with pytest.raises(ValueError):
        decide(bits, {"time": table["time"], "out": table["out"][:-1]})


# ----------------------------------------------------------------------------
# Deserialiser words
# ----------------------------------------------------------------------------

def deser_table(count, period=4 * BIT, drop=None):
    """Word clock rising every period, and q0..q3 moving to word k one bit
    after edge k, so edge k + 1 reads word k."""
    edges = 1e-9 + np.arange(count) * period
    words = prbs.prbs7(4 * count).reshape(count, 4)
    stop = edges[-1] + period
    clock = []
    for index, edge in enumerate(edges):
        if index != drop:
            clock += [(edge, 1), (edge + period / 2, 0)]
    waves = {"wck": steps(clock, 0, VDD, 0.0, 40e-12, stop)}
    for bit in range(4):
        changes = [(edge + BIT, words[index, bit]) for index, edge in enumerate(edges)]
        waves[f"q{bit}"] = steps(changes, 0, VDD, 0.0, 40e-12, stop)

    # one time column for every wave, as wrdata writes it
    time = np.unique(np.concatenate([wave[0] for wave in waves.values()]))
    table = {name: np.interp(time, *wave) for name, wave in waves.items()}
    table["time"] = time
    return table, words


def test_read_words_on_rising_word_clock():
    table, words = deser_table(40)
    read = measure.read_words(table, VDD, BIT, SKIP_WORDS)
    assert read.shape == (40 - SKIP_WORDS, 4)
    assert np.array_equal(read, words[SKIP_WORDS - 1:-1])


def test_read_words_needs_enough_edges():
    table, _ = deser_table(SKIP_WORDS + 32)
    assert measure.read_words(table, VDD, BIT, SKIP_WORDS).shape == (32, 4)
    table, _ = deser_table(SKIP_WORDS + 31)
    with pytest.raises(SimulationError):
        measure.read_words(table, VDD, BIT, SKIP_WORDS)


@pytest.mark.parametrize("period, drop", [(3 * BIT, None), (8 * BIT, None), (4 * BIT, 20)])
def test_read_words_rejects_wrong_word_clock(period, drop):
    table, _ = deser_table(40, period, drop)
    with pytest.raises(SimulationError):
        measure.read_words(table, VDD, BIT, SKIP_WORDS)


def test_read_words_rejects_missing_or_garbled_output():
    table, _ = deser_table(40)
    del table["q3"]
    with pytest.raises(KeyError):
        measure.read_words(table, VDD, BIT, SKIP_WORDS)
    table, _ = deser_table(40)
    table["q1"][10] = np.nan
    with pytest.raises(ValueError):
        measure.read_words(table, VDD, BIT, SKIP_WORDS)


# ----------------------------------------------------------------------------
# Bias outputs and vcm
# ----------------------------------------------------------------------------

UNIT    = 50e-6
TAP     = 0.9
OUTPUTS = 4
LEVELS  = {"low": 0.5, "high": 1.9}


def operating_points(current=None, vcm=None, vbe=None):
    """Printed values with output current and vcm errors in percent."""
    current = current or {}
    vcm = vcm or {}
    vbe = vbe or {}
    values = {}
    for name, level in LEVELS.items():
        base = vbe.get(name, 0.85)
        values[f"{name}_vbe"] = base
        values[f"{name}_vcm"] = (TAP + base) * (1 + vcm.get(name, 0.0) / 100)
        values[f"{name}_power"] = 8e-3
        values[f"{name}_level"] = level
        for i in range(OUTPUTS):
            values[f"{name}_i{i}"] = UNIT * (1 + current.get((name, i), 0.0) / 100)
    return values


def errors(values):
    return measure.bias_errors(values, LEVELS, OUTPUTS, UNIT, TAP)


def test_bias_errors_known_answer():
    values = operating_points({("high", 2): 2.0}, {"low": 1.0})
    assert errors(values) == pytest.approx((2.0, 1.0), abs=1e-9)


def test_bias_errors_use_each_case_vbe():
    values = operating_points(vbe={"low": 0.80, "high": 0.95})
    assert errors(values) == pytest.approx((0.0, 0.0), abs=1e-9)


@pytest.mark.parametrize("first, last", [(-5.0, 3.0), (3.0, -5.0)])
def test_bias_errors_pick_worst_output(first, last):
    values = operating_points({("low", 0): first, ("high", OUTPUTS - 1): last})
    assert errors(values)[0] == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("low, high", [(2.0, -0.5), (-0.5, 2.0)])
def test_bias_errors_pick_worst_vcm(low, high):
    values = operating_points(vcm={"low": low, "high": high})
    assert errors(values)[1] == pytest.approx(2.0, abs=1e-9)


def test_bias_errors_reject_missing_value():
    values = operating_points()
    del values["high_i3"]
    with pytest.raises(SimulationError, match="high_i3"):
        errors(values)
    values = operating_points()
    del values["low_vbe"]
    with pytest.raises(SimulationError):
        errors(values)


def test_bias_errors_reject_wrong_load_level():
    values = operating_points()
    values["high_level"] = LEVELS["high"] + 0.5e-3
    assert errors(values) == pytest.approx((0.0, 0.0), abs=1e-9)
    for level in (LEVELS["high"] - 2e-3, LEVELS["low"]):
        values["high_level"] = level
        with pytest.raises(SimulationError, match="wrong load level"):
            errors(values)
