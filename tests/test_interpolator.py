# ============================================================================
# tests/test_interpolator.py : interpolator code mapping, phase table and INL
# ============================================================================
import numpy as np
import pytest

from fanburst import interpolator as pi

PERIOD = pi.PERIOD


def linear_table(offset=37e-12):
    return (offset + np.arange(128) * PERIOD / 128) % PERIOD


# ----------------------------------------------------------------------------
# Code mapping
# ----------------------------------------------------------------------------

def test_mapping_known_codes():
    assert pi.switches(0).bits == {"s0": 0, "s1": 0, "w0": 0, "w1": 0, "w2": 0, "w3": 0, "w4": 0}
    assert pi.switches(5).weight == 5
    assert pi.switches(37) == pi.Switches(s1=0, s0=1, weight=26)
    assert pi.switches(64 + 3) == pi.Switches(s1=1, s0=0, weight=3)
    assert pi.switches(127) == pi.Switches(s1=1, s0=1, weight=0)


def test_mapping_units_and_signs():
    assert (pi.switches(0).units_i, pi.switches(0).units_q) == (32, 0)
    assert (pi.switches(31).units_i, pi.switches(31).units_q) == (1, 31)
    assert (pi.switches(32).units_q, pi.switches(32).sign_i) == (32, -1)
    assert (pi.switches(64).units_i, pi.switches(64).sign_i, pi.switches(64).sign_q) == (32, -1, -1)
    assert (pi.switches(96).units_q, pi.switches(96).sign_i) == (32, 1)


def test_quadrant_boundaries_move_one_unit_and_one_sign():
    for code in range(128):
        now, then = pi.switches(code), pi.switches((code + 1) % 128)
        if (code + 1) % 32 == 0:
            assert now.weight == then.weight
            assert now.s0 != then.s0
            assert (now.sign_i != then.sign_i) + (now.sign_q != then.sign_q) == 1


@pytest.mark.parametrize("code", [-1, 128, 3.0, True, None])
def test_mapping_rejects_bad_code(code):
    with pytest.raises(ValueError):
        pi.switches(code)


# ----------------------------------------------------------------------------
# Monotonic count and INL
# ----------------------------------------------------------------------------

def test_linear_table_is_ideal():
    table = linear_table()
    assert pi.monotonic_count(table) == 128
    assert pi.inl(table) == pytest.approx(0.0, abs=1e-9)
    assert pi.steps(table) == pytest.approx(np.full(128, PERIOD / 128))


def test_one_negative_step_counts_127():
    table = linear_table()
    table[40], table[41] = table[41], table[40]
    assert pi.monotonic_count(table) == 127


def test_inl_known_bow_and_reference():
    table = linear_table(0.0) + 10e-12 * np.sin(np.pi * np.arange(128) / 128)
    assert pi.inl(table, reference="first") == pytest.approx(0.10, abs=1e-3)
    assert pi.inl(table) == pytest.approx(0.0637, abs=2e-3)


def test_inl_sign_of_error_does_not_matter():
    bump = np.zeros(128)
    bump[20] = 8e-12
    assert pi.inl(linear_table() + bump) == pytest.approx(pi.inl(linear_table() - bump))
    assert pi.inl(linear_table() + bump) == pytest.approx(0.08, abs=1e-3)


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        pi.inl(np.array([]))
    table = linear_table()
    table[3] = np.nan
    with pytest.raises(ValueError):
        pi.monotonic_count(table)
    with pytest.raises(ValueError):
        pi.inl(linear_table(), reference="median")


# ----------------------------------------------------------------------------
# Phase table from edges
# ----------------------------------------------------------------------------

def test_phase_table_from_edges():
    reference = np.arange(40) * PERIOD + 5e-12
    delays = [30e-12, 33e-12, 399e-12]
    windows, edges = [], []
    for index, delay in enumerate(delays):
        start = (10 * index + 2) * PERIOD
        windows.append((start, start + 5 * PERIOD))
        edges += [start + 5e-12 + delay + cycle * PERIOD + 0.2e-12 * (-1) ** cycle for cycle in range(4)]
    table = pi.phase_table(edges, reference, windows)
    assert table == pytest.approx(delays, abs=1e-15)


def test_phase_table_missing_edges_fails():
    reference = np.arange(10) * PERIOD
    with pytest.raises(ValueError):
        pi.phase_table([1.5 * PERIOD], reference, [(3 * PERIOD, 4 * PERIOD)])
    with pytest.raises(ValueError):
        pi.phase_table([1.5 * PERIOD], [], [(PERIOD, 2 * PERIOD)])


# ----------------------------------------------------------------------------
# Ideal interpolation
# ----------------------------------------------------------------------------

def test_sine_interpolation_inl():
    table = pi.ideal_table(sine=True)
    assert pi.monotonic_count(table) == 128
    assert pi.inl(table) == pytest.approx(0.045, abs=0.003)


def test_one_pole_20ps_steps_inl():
    table = pi.ideal_table(poles=[20e-12])
    assert pi.inl(table, reference="first") == pytest.approx(0.36, abs=0.01)
    assert pi.inl(table) == pytest.approx(0.32, abs=0.01)


def test_shaping_lowers_inl():
    sharp = pi.inl(pi.ideal_table(rise=35e-12, poles=[30e-12, 30e-12]))
    shaped = pi.inl(pi.ideal_table(rise=35e-12, poles=[130e-12]))
    assert shaped < 0.07 < 0.1 < sharp


def test_code_zero_follows_i():
    table = pi.ideal_table(sine=True)
    assert table[0] == pytest.approx(0.0, abs=0.2e-12)
    assert table[32] == pytest.approx(PERIOD / 4, abs=0.2e-12)
