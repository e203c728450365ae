# ============================================================================
# tests/test_agreement.py : eye gaps and phase gap
# ============================================================================
import numpy as np
import pytest

from fanburst import agreement, lane

UI = agreement.UI
PERIOD = agreement.PERIOD


# ----------------------------------------------------------------------------
# Eye gaps
# ----------------------------------------------------------------------------

def test_eye_gap_known_answer():
    assert agreement.eye_gap(110.0, 100.0) == pytest.approx(10.0)


def test_eye_gap_divides_by_the_transistors():
    # dividing by the model's 110 would give 9.09 %
    assert agreement.eye_gap(100.0, 110.0) == pytest.approx(100 * 10 / 110)
    assert agreement.eye_gap(0.9, 1.0) == pytest.approx(10.0)


@pytest.mark.parametrize("modelled, measured", [(100.0, 0.0), (100.0, -5.0), (-1.0, 100.0),
                                                (float("nan"), 100.0), (100.0, float("inf")), ("x", 1.0)])
def test_eye_gap_refuses_garbled_figures(modelled, measured):
    with pytest.raises(ValueError):
        agreement.eye_gap(modelled, measured)


# ----------------------------------------------------------------------------
# Phase
# ----------------------------------------------------------------------------

CENTRE = 3.05e-9
OFFSET = 6e-12


def instants(sampler, error, count=12):
    """Clock crossings of sampler s whose decisions land error after the
    eye centres of bits 4n + s."""
    bits = 4 * np.arange(40, 40 + count) + sampler
    return CENTRE + bits * UI + error - OFFSET


@pytest.mark.parametrize("sampler", [0, 1, 2, 3])
def test_designed_bits_known_answer(sampler):
    bits = agreement.designed_bits(instants(sampler, 30e-12), OFFSET, CENTRE, sampler)
    assert bits.tolist() == list(4 * np.arange(40, 52) + sampler)


@pytest.mark.parametrize("error", [7e-12, -7e-12, 40e-12])
def test_decision_error_known_answer_and_sign(error):
    for sampler in range(4):
        found = agreement.decision_error(instants(sampler, error), OFFSET, CENTRE, sampler)
        assert found == pytest.approx(error, abs=1e-15)


def test_decision_error_keeps_a_whole_ui_slip():
    # a sampler that takes the next bit reads a whole UI late, not 7 ps
    found = agreement.decision_error(instants(0, UI + 7e-12), OFFSET, CENTRE, 0)
    assert found == pytest.approx(UI + 7e-12, abs=1e-15)
    found = agreement.decision_error(instants(2, -UI + 7e-12), OFFSET, CENTRE, 2)
    assert found == pytest.approx(-UI + 7e-12, abs=1e-15)


def test_decision_error_counts_the_sampler_offset():
    found = agreement.decision_error(instants(1, 0.0), OFFSET + 5e-12, CENTRE, 1)
    assert found == pytest.approx(5e-12, abs=1e-15)


@pytest.mark.parametrize("args", [(np.array([]), OFFSET, CENTRE, 0),
                                  (np.array([1e-9, np.nan]), OFFSET, CENTRE, 0),
                                  (instants(0, 0.0), OFFSET, CENTRE, 4),
                                  (instants(0, 0.0), OFFSET, CENTRE, True),
                                  (instants(0, 0.0), float("nan"), CENTRE, 0)])
def test_decision_error_refuses_garbled_input(args):
    with pytest.raises(ValueError):
        agreement.decision_error(*args)


def test_model_error_folds_only_the_sampler_period():
    assert agreement.model_error(CENTRE + 12 * PERIOD + 9e-12, CENTRE) == pytest.approx(9e-12, abs=1e-15)
    assert agreement.model_error(CENTRE + 12 * PERIOD + UI + 9e-12, CENTRE) == pytest.approx(UI + 9e-12,
                                                                                          abs=1e-15)
    assert agreement.model_error(CENTRE - 5 * PERIOD - 9e-12, CENTRE) == pytest.approx(-9e-12, abs=1e-15)


def test_phase_gap_known_answer_and_order():
    assert agreement.phase_gap(8e-12, -2e-12) == pytest.approx(0.1)
    assert agreement.phase_gap(-2e-12, 8e-12) == pytest.approx(0.1)


def test_phase_gap_sees_a_one_ui_slip():
    transistor = agreement.decision_error(instants(0, UI + 3e-12), OFFSET, CENTRE, 0)
    model = agreement.model_error(CENTRE + 3e-12, CENTRE)
    assert agreement.phase_gap(transistor, model) == pytest.approx(1.0)


@pytest.mark.parametrize("transistor, model", [(float("nan"), 0.0), (0.0, float("inf")), (3 * UI, 0.0)])
def test_phase_gap_refuses_garbled_errors(transistor, model):
    with pytest.raises(ValueError):
        agreement.phase_gap(transistor, model)


# ----------------------------------------------------------------------------
# Phase gap of each data sampler
# ----------------------------------------------------------------------------

PHASE0 = 10e-12
DELAYS = 60e-12 + np.arange(128) * PERIOD / 128
CODES = lane.pi_codes(20)
MIDDLE = PHASE0 + DELAYS[20] + OFFSET - 7 * PERIOD


def modelled(sampler, lag=0):
    name, minus = lane.data_clock(sampler)
    instant = agreement.model_instant(PHASE0, DELAYS, CODES[name], minus, OFFSET)
    return agreement.model_sampler_error(instant, MIDDLE - lag * UI, sampler, lag)


def test_data_clocks_follow_the_interpolator_table():
    assert [lane.data_clock(sampler) for sampler in range(4)] == [
        ("pi_d0", False), ("pi_d1", False), ("pi_d0", True), ("pi_d1", True)]
    with pytest.raises(lane.LaneError):
        lane.data_clock(4)


def test_model_instant_known_answer():
    assert agreement.model_instant(PHASE0, DELAYS, 20, False, OFFSET) == pytest.approx(138.5e-12, abs=1e-16)
    assert agreement.model_instant(PHASE0, DELAYS, 52, False, OFFSET) == pytest.approx(238.5e-12, abs=1e-16)
    assert agreement.model_instant(PHASE0, DELAYS, 20, True, OFFSET) == pytest.approx(338.5e-12, abs=1e-16)


@pytest.mark.parametrize("args", [(PHASE0, DELAYS, 128, False, OFFSET), (PHASE0, DELAYS, True, False, OFFSET),
                                  (PHASE0, DELAYS, 20, 1, OFFSET), (PHASE0, [], 20, False, OFFSET),
                                  (PHASE0, np.r_[DELAYS[:-1], np.nan], 20, False, OFFSET),
                                  (float("nan"), DELAYS, 20, False, OFFSET)])
def test_model_instant_refuses_garbled_input(args):
    with pytest.raises(ValueError):
        agreement.model_instant(*args)


@pytest.mark.parametrize("lag", [0, 1, 3])
def test_model_places_each_sampler_on_its_own_bit(lag):
    for sampler in range(4):
        assert modelled(sampler, lag) == pytest.approx(0.0, abs=1e-16)
    # a model one UI off on D3 alone reads a whole UI on D3
    name, minus = lane.data_clock(3)
    late = agreement.model_instant(PHASE0, DELAYS, CODES[name], minus, OFFSET) + UI
    assert agreement.model_sampler_error(late, MIDDLE, 3) == pytest.approx(UI, abs=1e-16)


def gaps_with(moved, error):
    transistor = {sampler: agreement.decision_error(instants(sampler, error if sampler == moved else 0.0),
                                                    OFFSET, CENTRE, sampler)
                  for sampler in range(4)}
    return agreement.phase_gaps(transistor, {sampler: modelled(sampler) for sampler in range(4)})


@pytest.mark.parametrize("moved", [0, 1, 2, 3])
def test_one_sampler_moved_four_tenths_of_a_ui_fails_the_row(moved):
    gaps, worst = gaps_with(moved, 0.4 * UI)
    assert worst > 0.1
    assert worst == pytest.approx(0.4, abs=1e-6)
    assert gaps[moved] == pytest.approx(0.4, abs=1e-6)
    assert all(gaps[sampler] == pytest.approx(0.0, abs=1e-6) for sampler in range(4) if sampler != moved)
    # the mean over the four samplers would have read 0.1 UI
    assert np.mean(list(gaps.values())) == pytest.approx(0.1, abs=1e-6)


def test_phase_gaps_see_a_one_ui_slip_on_one_sampler():
    gaps, worst = gaps_with(3, -UI + 2e-12)
    assert worst == pytest.approx(0.98, abs=1e-6) and gaps[3] == worst


def test_phase_gaps_take_the_worst_in_both_orders():
    model = {sampler: 0.0 for sampler in range(4)}
    _, worst = agreement.phase_gaps({0: 3e-12, 1: -8e-12, 2: 0.0, 3: 1e-12}, model)
    assert worst == pytest.approx(0.08)
    _, worst = agreement.phase_gaps({0: -8e-12, 1: 3e-12, 2: 0.0, 3: 1e-12}, model)
    assert worst == pytest.approx(0.08)
    # against a model that is itself off, the gap is the difference
    gaps, worst = agreement.phase_gaps({0: 5e-12, 1: 5e-12, 2: 5e-12, 3: 5e-12},
                                       {0: 5e-12, 1: -5e-12, 2: 5e-12, 3: 5e-12})
    assert gaps[1] == pytest.approx(0.1) and worst == pytest.approx(0.1)


@pytest.mark.parametrize("transistor", [{0: 0.0, 1: 0.0, 2: 0.0}, {0: 0.0, 1: 0.0, 2: 0.0, 3: float("nan")},
                                        {"d0": 0.0, "d1": 0.0, "d2": 0.0, "d3": 0.0},
                                        {False: 0.0, True: 0.0, 2: 0.0, 3: 0.0}, [0.0, 0.0, 0.0, 0.0]])
def test_phase_gaps_refuse_a_missing_or_garbled_sampler(transistor):
    with pytest.raises(ValueError):
        agreement.phase_gaps(transistor, {sampler: 0.0 for sampler in range(4)})


# ----------------------------------------------------------------------------
# Latency of the whole lane
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lag, count", [(0, 10), (1, 10), (2, 11), (3, 12), (1, 2)])
def test_lane_lag_known_answer(lag, count):
    centre, offset = 3.1e-9, 6e-12
    instants = centre + (4 * np.arange(count) + lag) * agreement.UI - offset + 2e-12
    assert agreement.lane_lag(instants, offset, centre) == lag


def test_lane_lag_is_taken_by_vote_not_by_a_mean():
    centre = 1e-9
    instants = centre + np.r_[4 * np.arange(9) + 1, [2, 6]] * agreement.UI
    assert agreement.lane_lag(instants, 0.0, centre) == 1


@pytest.mark.parametrize("instants", [[], [float("nan")], [[1e-9, 2e-9]]])
def test_lane_lag_refuses_garbled_instants(instants):
    with pytest.raises(ValueError):
        agreement.lane_lag(instants, 0.0, 1e-9)


def test_designed_bits_with_a_lag():
    centre = 2e-9
    instants = centre + (4 * np.arange(5) + 2 + 1) * agreement.UI
    assert list(agreement.designed_bits(instants, 0.0, centre, 2, 1)) == [3, 7, 11, 15, 19]
    assert agreement.decision_error(instants, 0.0, centre, 2, 1) == pytest.approx(0.0, abs=1e-15)


def test_a_wrong_sampler_still_reads_a_whole_ui_with_the_lag():
    centre = 2e-9
    instants = centre + (4 * np.arange(5) + 2 + 1) * agreement.UI
    error = agreement.decision_error(instants, 0.0, centre, 1, 1)
    assert abs(error) == pytest.approx(agreement.UI, rel=1e-9)


@pytest.mark.parametrize("lag", [4, -1, True, 1.5])
def test_designed_bits_refuse_a_bad_lag(lag):
    with pytest.raises(ValueError):
        agreement.designed_bits([1e-9], 0.0, 1e-9, 0, lag)
