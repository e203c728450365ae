# ============================================================================
# tests/test_word_timing.py : deserialiser output timing
# ============================================================================
import numpy as np
import pytest

from fanburst import pins, word_timing

WORD = 3.2e-9


def word_clock(count, delay=0.0):
    rising = delay + np.arange(count) * WORD
    return rising, rising + WORD / 2


# ----------------------------------------------------------------------------
# Output delays
# ----------------------------------------------------------------------------

def test_output_delays_known_answer():
    rising, _ = word_clock(10)
    changes = rising + 1.5e-9
    assert np.allclose(word_timing.output_delays(rising, changes), 1.5e-9, rtol=1e-6, atol=0)


def test_output_delays_take_the_last_edge_before_the_change():
    rising, _ = word_clock(4)
    delays = word_timing.output_delays(rising, [0.3e-9, 3.4e-9, 9.0e-9])
    assert np.allclose(delays, [0.3e-9, 0.2e-9, 2.6e-9], rtol=1e-6, atol=0)


def test_output_delays_fail_without_changes_after_an_edge():
    with pytest.raises(ValueError):
        word_timing.output_delays([1e-9, 4.2e-9], [0.5e-9])
    with pytest.raises(ValueError):
        word_timing.output_delays([1e-9, np.nan], [2e-9])


def test_merged_changes_sort_and_join_outputs():
    merged = word_timing.merged_changes([1e-9, 4e-9], [1.01e-9, 4.2e-9], [1e-9])
    assert np.allclose(merged, [1e-9, 1.01e-9, 4e-9, 4.2e-9], rtol=1e-6, atol=0)
    with pytest.raises(ValueError):
        word_timing.merged_changes([2e-9, 1e-9])
    with pytest.raises(ValueError):
        word_timing.merged_changes()


# ----------------------------------------------------------------------------
# Capture edge
# ----------------------------------------------------------------------------

def test_capture_margins_known_answer():
    rising, falling = word_clock(8)
    changes = rising[:-1] + 1.2e-9
    setup, hold = word_timing.capture_margins(rising, changes)
    assert setup == pytest.approx(2.0e-9, rel=1e-6, abs=0)
    assert hold == pytest.approx(1.2e-9, rel=1e-6, abs=0)
    setup, hold = word_timing.capture_margins(falling, changes)
    assert setup == pytest.approx(0.4e-9, rel=1e-6, abs=0)
    assert hold == pytest.approx(2.8e-9, rel=1e-6, abs=0)


def test_best_capture_picks_the_larger_smaller_margin_in_either_order():
    early = {"rising": (2.0e-9, 1.2e-9), "falling": (0.4e-9, 2.8e-9)}
    assert word_timing.best_capture(early) == "rising"
    late = {"rising": (0.4e-9, 2.8e-9), "falling": (2.0e-9, 1.2e-9)}
    assert word_timing.best_capture(late) == "falling"
    assert word_timing.best_capture(dict(reversed(list(late.items())))) == "falling"


def test_best_capture_follows_the_change_time():
    rising, falling = word_clock(8)
    for delay, edge in ((1.0e-9, "rising"), (2.6e-9, "falling")):
        changes = rising[:-1] + delay
        margins = {"rising": word_timing.capture_margins(rising, changes),
                   "falling": word_timing.capture_margins(falling, changes)}
        assert word_timing.best_capture(margins) == edge


def test_best_capture_rejects_garbled_margins():
    with pytest.raises(ValueError):
        word_timing.best_capture({})
    with pytest.raises(ValueError):
        word_timing.best_capture({"rising": (1e-9, np.nan)})


# ----------------------------------------------------------------------------
# Parallel loads
# ----------------------------------------------------------------------------

def test_one_load_a_word():
    rising, _ = word_clock(9)
    counts = word_timing.count_per_word(rising, rising[:-1] + 1.6e-9)
    assert np.all(counts == 1) and counts.size == 8


def test_a_second_load_in_a_word_is_counted():
    rising, _ = word_clock(9)
    loads = np.sort(np.append(rising[:-1] + 1.6e-9, rising[3] + 2.4e-9))
    counts = word_timing.count_per_word(rising, loads)
    assert counts.max() == 2 and counts.min() == 1


def test_a_missed_load_is_counted():
    rising, _ = word_clock(9)
    counts = word_timing.count_per_word(rising, np.delete(rising[:-1] + 1.6e-9, 4))
    assert counts.min() == 0


def test_load_instants_sample_the_enable_at_clock_edges():
    time = np.linspace(0.0, 8e-9, 8001)
    enable = np.where((time > 1.9e-9) & (time < 2.7e-9), 1.2, 0.0)
    clock = np.arange(1, 10) * 0.8e-9
    instants = word_timing.load_instants(clock, time, enable, 0.6)
    assert np.allclose(instants, [2.4e-9], rtol=1e-6, atol=0)


def test_loads_reject_garbled_input():
    with pytest.raises(ValueError):
        word_timing.count_per_word([1e-9], [])
    with pytest.raises(ValueError):
        word_timing.count_per_word([1e-9, 4e-9, 3e-9], [2e-9])
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        word_timing.load_instants([0.5e-9], time, np.ones(5), 0.6)


# ----------------------------------------------------------------------------
# Pin charge
# ----------------------------------------------------------------------------

def test_pin_capacitance_known_answer():
    # 4 fF over 1.2 V, with 1 uA of DC current over 1 ns taken out
    charge = 4e-15 * 1.2 + 1e-6 * 1e-9
    assert pins.capacitance(charge, 1e-6, 1e-6, 1e-9, 1.2) == pytest.approx(4e-15, rel=1e-6, abs=0)


def test_pin_capacitance_keeps_the_sign_of_the_dc_current():
    charge = 4e-15 * 1.2 - 1e-6 * 1e-9
    known = pytest.approx(4e-15, rel=1e-6, abs=0)
    assert pins.capacitance(charge, -1e-6, -1e-6, 1e-9, 1.2) == known
    assert pins.capacitance(charge, 1e-6, 1e-6, 1e-9, 1.2) != known


def test_pin_capacitance_rejects_garbled_figures():
    with pytest.raises(ValueError):
        pins.capacitance(float("nan"), 0.0, 0.0, 1e-9, 1.2)
    with pytest.raises(ValueError):
        pins.capacitance(1e-15, 0.0, 0.0, 1e-9, 0.0)
    with pytest.raises(ValueError):
        pins.capacitance("1e-15", 0.0, 0.0, 1e-9, 1.2)


def test_pin_deck_ramps_both_pins_to_vdd():
    deck = pins.deser_deck()
    assert "Vck" in deck and "Vwck" in deck and "{vdd}" in deck
    assert deck.count("deser") == 2
