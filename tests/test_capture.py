# ============================================================================
# tests/test_capture.py : edge counts and capture margins
# ============================================================================
import numpy as np
import pytest

from fanburst import capture

PERIOD = 400e-12


def divided(count, delay):
    trigger = np.arange(count) * PERIOD
    return trigger, trigger + delay


# ----------------------------------------------------------------------------
# Edge errors
# ----------------------------------------------------------------------------

def test_clean_divider_has_no_errors():
    trigger, edges = divided(40, 50e-12)
    assert capture.edge_errors(trigger, edges) == (0, 39)


def test_missed_edge_counts_once():
    trigger, edges = divided(40, 50e-12)
    assert capture.edge_errors(trigger, np.delete(edges, 10))[0] == 1


def test_extra_edge_counts_once():
    trigger, edges = divided(40, 50e-12)
    extra = np.sort(np.append(edges, edges[10] + 100e-12))
    assert capture.edge_errors(trigger, extra)[0] == 1


def test_output_at_half_rate_counts_every_other_interval():
    trigger, edges = divided(40, 50e-12)
    assert capture.edge_errors(trigger, edges[::2])[0] == 19


def test_edge_errors_reject_bad_input():
    with pytest.raises(ValueError):
        capture.edge_errors([0.0], [1e-12])
    with pytest.raises(ValueError):
        capture.edge_errors([0.0, 2e-10, 1e-10], [1e-12])
    with pytest.raises(ValueError):
        capture.edge_errors([0.0, 4e-10], [np.nan])


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------

def test_delays_known_answer():
    trigger, edges = divided(10, 45e-12)
    assert np.allclose(capture.delays(trigger, edges), 45e-12, rtol=1e-6, atol=0)


def test_delays_take_the_next_edge_not_the_previous():
    trigger = np.array([100e-12, 500e-12])
    edges = np.array([80e-12, 130e-12, 560e-12])
    assert np.allclose(capture.delays(trigger, edges), [30e-12, 60e-12], rtol=1e-6, atol=0)


def test_delays_fail_without_output():
    with pytest.raises(ValueError):
        capture.delays([1e-9, 2e-9], [0.5e-9])


# ----------------------------------------------------------------------------
# Capture margins
# ----------------------------------------------------------------------------

def test_lead_and_trail_are_not_swapped():
    lead, trail = capture.edge_distances([200e-12], [100e-12, 500e-12])
    assert np.allclose(lead, [100e-12], rtol=1e-6, atol=0)
    assert np.allclose(trail, [300e-12], rtol=1e-6, atol=0)


def test_worst_margins_pick_the_smallest_in_either_order():
    data = np.array([0.0, 400e-12, 800e-12, 1200e-12])
    early_first = [150e-12, 620e-12, 1000e-12]
    margins = capture.worst_margins(early_first, data)
    assert np.allclose(margins, (150e-12, 180e-12), rtol=1e-6, atol=0)
    early_last = [180e-12, 550e-12, 950e-12]
    margins = capture.worst_margins(early_last, data)
    assert np.allclose(margins, (150e-12, 220e-12), rtol=1e-6, atol=0)


def test_clock_edges_outside_the_data_are_left_out():
    lead, trail = capture.edge_distances([-1e-9, 200e-12, 5e-9], [0.0, 400e-12])
    assert lead.size == 1 and trail.size == 1


def test_margins_fail_without_bracketing_data():
    with pytest.raises(ValueError):
        capture.worst_margins([1e-9], [2e-9])
    with pytest.raises(ValueError):
        capture.worst_margins([], [0.0, 1e-9])


# ----------------------------------------------------------------------------
# Errors at a fixed lag
# ----------------------------------------------------------------------------

def test_errors_at_lag_known_answer():
    sent = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    received = sent[2:].copy()
    assert capture.errors_at_lag(sent, received, 2) == (0, 6)
    received[3] ^= 1
    assert capture.errors_at_lag(sent, received, 2) == (1, 6)


def test_errors_at_lag_hold_the_lag():
    sent = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1])
    received = sent[1:]
    assert capture.errors_at_lag(sent, received, 0)[0] > 0


def test_errors_at_lag_reject_bad_input():
    with pytest.raises(ValueError):
        capture.errors_at_lag([], [1, 0], 0)
    with pytest.raises(ValueError):
        capture.errors_at_lag([1, 2], [1, 0], 0)
    with pytest.raises(ValueError):
        capture.errors_at_lag([1, 0], [1, 0], 5)


# ----------------------------------------------------------------------------
# Settled levels
# ----------------------------------------------------------------------------

def test_settled_levels_ignore_overshoot():
    time = np.linspace(0.0, 4e-9, 4001)
    square = np.where((time // PERIOD) % 2 == 0, 1.65, 1.37)
    edges = np.arange(1, 10) * PERIOD
    ringing = square + 0.05 * np.exp(-(time % PERIOD) / 20e-12)
    high, low = capture.settled_levels(time, ringing, edges)
    assert high == pytest.approx(1.65, abs=1e-3)
    assert low == pytest.approx(1.37, abs=1e-3)


def test_settled_levels_fail_on_a_flat_line():
    time = np.linspace(0.0, 4e-9, 401)
    with pytest.raises(ValueError):
        capture.settled_levels(time, np.full_like(time, 1.5), np.arange(1, 8) * PERIOD)
