# ============================================================================
# tests/test_lane.py : lane run length, stream map, alignment and power
# ============================================================================
import numpy as np
import pytest

from fanburst import characterise, lane, prbs

UI = lane.UI


# ----------------------------------------------------------------------------
# Stream map
# ----------------------------------------------------------------------------

def test_stream_bit_known_values():
    assert lane.stream_bit(2, 0, 0) == 2
    assert lane.stream_bit(2, 1, 3) == 30
    assert lane.stream_bit(0, 1, 0) == 4
    assert lane.stream_bit(3, 0, 1) == 11


def test_stream_bit_covers_the_word_once():
    bits = [lane.stream_bit(s, p, j) for s in range(4) for p in range(2) for j in range(4)]
    assert sorted(bits) == list(range(32))


@pytest.mark.parametrize("args", [(4, 0, 0), (0, 2, 0), (0, 0, 4), (-1, 0, 0), (1.0, 0, 0), (True, 0, 0)])
def test_stream_bit_refuses_bad_indices(args):
    with pytest.raises(lane.LaneError):
        lane.stream_bit(*args)


def stream_words(sent, sampler, output, base, count):
    """Deser words as the map says they hold sent bits."""
    return np.array([[sent[base + 32 * word + lane.stream_bit(sampler, output, position)]
                      for position in range(4)] for word in range(count)])


def test_stream_errors_clean_stream():
    sent = np.r_[prbs.preamble(46), prbs.prbs7(214)]
    words = stream_words(sent, 2, 0, 16, 7)
    errors, bits, base = lane.stream_errors(sent, words, 2, 0, 30, 143)
    assert (errors, base) == (0, 16)
    # bits 2 + 8k from 30 to 172, starting at 16 + 2 = 18: 34, 42, ..., 170
    assert bits == 18


def test_stream_errors_catch_reversed_positions_and_wrong_output():
    sent = np.r_[prbs.preamble(46), prbs.prbs7(214)]
    words = stream_words(sent, 2, 0, 16, 7)
    errors, bits, _ = lane.stream_errors(sent, words[:, ::-1], 2, 0, 30, 143)
    assert errors > 0
    # the other demux output shifts every bit by 4, so a base of 12 fits
    errors, _, base = lane.stream_errors(sent, words, 2, 1, 30, 143)
    assert (errors, base) == (0, 12)


def test_stream_errors_counts_one_flip():
    sent = np.r_[prbs.preamble(46), prbs.prbs7(214)]
    words = stream_words(sent, 2, 0, 16, 7)
    words[3, 2] ^= 1
    errors, bits, base = lane.stream_errors(sent, words, 2, 0, 30, 143)
    assert (errors, bits, base) == (1, 18, 16)


@pytest.mark.parametrize("words", [np.zeros((3, 3), int), np.zeros((0, 4), int), np.full((3, 4), 2)])
def test_stream_errors_refuse_garbled_words(words):
    sent = prbs.prbs7(200)
    with pytest.raises(lane.LaneError):
        lane.stream_errors(sent, words, 2, 0, 30, 143)


# ----------------------------------------------------------------------------
# Run length
# ----------------------------------------------------------------------------

def test_plan_known_length():
    run = lane.plan(3.0e-9)
    assert run.bits == 30 + 30 + 143 + 32 + 24
    assert run.stop == pytest.approx(run.bits * UI)
    assert (run.first, run.counted, run.last) == (30, 143, 172)
    assert run.last_arrival() == pytest.approx(3.0e-9 + 172 * UI)


def test_plan_grows_with_the_delay():
    assert lane.plan(3.3e-9).bits == lane.plan(3.0e-9).bits + 3


def test_stop_before_last_arrival_is_refused():
    with pytest.raises(lane.LaneError):
        lane.check_stop(20.0e-9, 20.1e-9)
    assert lane.check_stop(20.1e-9, 20.1e-9) == 20.1e-9


def test_stop_without_room_for_the_stream_is_refused():
    with pytest.raises(lane.LaneError):
        lane.check_stop(21.0e-9, 20.0e-9, tail=5.6e-9)


def test_plan_refuses_too_few_bits():
    needed = lane.plan(3.0e-9).bits
    assert lane.plan(3.0e-9, bits=needed).bits == needed
    with pytest.raises(lane.LaneError):
        lane.plan(3.0e-9, bits=needed - 1)
    with pytest.raises(lane.LaneError):
        lane.plan(3.0e-9, bits=needed // 2)


@pytest.mark.parametrize("arrival", [0.0, -1e-9, float("nan")])
def test_plan_refuses_bad_arrival(arrival):
    with pytest.raises(lane.LaneError):
        lane.plan(arrival)


def test_pattern_preamble_then_prbs():
    run = lane.plan(3.0e-9)
    bits = lane.pattern(run)
    assert bits.size == run.bits
    assert list(bits[30:46]) == [1, 0] * 8
    assert np.array_equal(bits[46:173], prbs.prbs7(127))
    assert prbs.check_prbs7(bits[46:])[0] == 0


# ----------------------------------------------------------------------------
# Sampler decisions and alignment
# ----------------------------------------------------------------------------

def test_decisions_read_after_rising_edges():
    time = np.linspace(0, 2e-9, 20001)
    clock = np.sin(2 * np.pi * time / 400e-12)          # rises through 0 at 0, 400 ps, ...
    output = np.where((time % 800e-12) < 400e-12, -1.0, 1.0)
    instants, bits = lane.decisions(time, clock, output, delay=250e-12)
    assert np.allclose(instants[:3], [0.0, 400e-12, 800e-12], atol=1e-13)
    assert list(bits[:3]) == [0, 1, 0]
    # reading from the falling edges, 200 ps later, gives the other bits
    _, falling = lane.decisions(time, -clock, output, delay=250e-12)
    assert list(falling[:3]) == [1, 0, 1]


def test_decisions_without_clock_fail():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(lane.LaneError):
        lane.decisions(time, np.ones_like(time), np.ones_like(time))


def test_merge_orders_by_time():
    instants, bits = lane.merge([(np.array([0.0, 4.0]), np.array([1, 0])),
                                 (np.array([1.0, 5.0]), np.array([0, 1]))])
    assert list(instants) == [0.0, 1.0, 4.0, 5.0]
    assert list(bits) == [1, 0, 0, 1]


def test_align_finds_negative_lag_and_counts_window_only():
    sent = np.r_[prbs.preamble(46), prbs.prbs7(214)]
    received = np.r_[np.zeros(29, int), sent[:220]]      # 29 decisions before the data
    received[10] ^= 1                                    # outside the counted window
    errors, bits, lag = lane.align(sent, received, 30, 143)
    assert (errors, bits, lag) == (0, 143, -29)
    received[29 + 100] ^= 1                              # bit 100, inside
    assert lane.align(sent, received, 30, 143)[:2] == (1, 143)


def test_align_reports_missing_bits():
    sent = np.r_[prbs.preamble(46), prbs.prbs7(214)]
    received = sent[:150]
    errors, bits, lag = lane.align(sent, received, 30, 143)
    assert (errors, bits, lag) == (0, 120, 0)


@pytest.mark.parametrize("received", [np.array([], int), np.array([0, 1, 2])])
def test_align_refuses_garbled_bits(received):
    with pytest.raises(lane.LaneError):
        lane.align(prbs.prbs7(50), received, 0, 10)


def test_read_words_reads_between_changes():
    time = np.linspace(0, 16e-9, 160001)
    word_clock = np.where((time % lane.WORD) < lane.WORD / 2, 0.0, 1.2)   # rises at 1.6 ns
    values = [[1, 0, 1, 1, 0], [0, 0, 1, 0, 1], [1, 1, 0, 0, 1], [0, 1, 1, 1, 0]]
    outputs = []
    for column in values:
        # each output changes 400 ps after a word clock edge
        index = np.clip(((time - 0.4e-9) // lane.WORD).astype(int), 0, 4)
        outputs.append(1.2 * np.array(column)[index])
    instants, words, phase = lane.read_words(time, outputs, word_clock, 1.2)
    assert phase == pytest.approx(2.0e-9, abs=5e-12)
    assert np.allclose(instants[:2], [2.0e-9, 5.2e-9], atol=5e-12)
    assert words[0].tolist() == [values[0][0], values[1][0], values[2][0], values[3][0]]
    assert words[1].tolist() == [values[0][1], values[1][1], values[2][1], values[3][1]]


def test_read_words_needs_a_word_clock():
    time = np.linspace(0, 4e-9, 4001)
    with pytest.raises(lane.LaneError):
        lane.read_words(time, [np.zeros_like(time)] * 4, np.zeros_like(time), 1.2)


# ----------------------------------------------------------------------------
# Lane deck
# ----------------------------------------------------------------------------

LOADS = {"demux_clock": 30e-15, "c2c_input": 2e-15, "deser_clock": 3e-15,
         "deser_word_clock": 2e-15, "divider_clock": 14e-15}


def code_of(text, name):
    levels = {}
    for line in text.splitlines():
        if line.startswith(f"V{name}_"):
            pin = line.split()[1].split("_")[-1]
            levels[pin] = int(line.split("{vdd*")[1].rstrip("}"))
    weight = sum(levels[f"w{bit}"] << bit for bit in range(5))
    quadrant = 2 * levels["s1"] + levels["s0"]
    return 32 * quadrant + (weight if quadrant % 2 == 0 else 31 - weight)


def test_lane_deck_codes_and_counts():
    deck = lane.lane(prbs.prbs7(40), 5, 70, LOADS, data_offset=3)
    text = deck.text()
    assert code_of(text, "pi_d0") == 73
    assert code_of(text, "pi_e0") == 70
    assert code_of(text, "pi_d1") == 105
    assert code_of(text, "pi_e1") == 102
    assert deck.counts() == LANE_COUNTS
    assert deck.bias_used == 32
    assert "Vctle_c0 ctle_c0 0 {vdd*1}" in text and "Vctle_c1 ctle_c1 0 {vdd*0}" in text


def test_lane_deck_code_wraps():
    text = lane.lane(prbs.prbs7(40), 0, 120, LOADS).text()
    assert code_of(text, "pi_d1") == 24


def test_lane_deck_needs_every_load():
    loads = dict(LOADS)
    del loads["deser_clock"]
    with pytest.raises(lane.LaneError):
        lane.lane(prbs.prbs7(40), 5, 70, loads)


def test_driver_levels_and_edges():
    lines = lane.driver([1, 0, 0, 1])
    plus = next(line for line in lines if line.startswith("Vs_drvp"))
    # 200 mV a side around the common mode, 25 ps edges at 100 ps and 300 ps
    assert plus.endswith("PWL(0 0.2 1e-10 0.2 1.25e-10 -0.2 3e-10 -0.2 3.25e-10 0.2)")


# ----------------------------------------------------------------------------
# Power sum
# ----------------------------------------------------------------------------

LANE_COUNTS = {"rx_term": 1, "ctle": 1, "la": 1, "clkrx": 4, "pi": 4, "sampler": 8, "divider": 1,
               "demux": 1, "demux_in": 7, "c2c": 2, "deser": 1, "wclk": 1, "bias": 1}


def test_extra_instances_of_the_lane():
    assert lane.extra_instances(LANE_COUNTS) == {"demux": 7, "demux_in": -7, "c2c": 15, "deser": 15}


def test_power_sum_known_parts():
    each = {"demux": 5.0, "demux_in": 1.0, "c2c": 1.5, "deser": 0.4}
    total, parts = lane.power_sum(250.0, each, lane.extra_instances(LANE_COUNTS))
    assert parts == {"lane": 250.0, "demux": 35.0, "demux_in": -7.0, "c2c": 22.5, "deser": 6.0}
    assert total == pytest.approx(306.5)


def test_power_sum_missing_part_fails():
    with pytest.raises(lane.LaneError):
        lane.power_sum(250.0, {"demux": 5.0, "c2c": 1.5, "deser": 0.4},
                       lane.extra_instances(LANE_COUNTS))


@pytest.mark.parametrize("lane_mw, part", [(0.0, 1.0), (float("nan"), 1.0), (250.0, float("nan")), (250.0, -1.0)])
def test_power_sum_refuses_bad_figures(lane_mw, part):
    with pytest.raises(lane.LaneError):
        lane.power_sum(lane_mw, {"deser": part}, {"deser": 15})


# ----------------------------------------------------------------------------
# Characterisation arithmetic
# ----------------------------------------------------------------------------

def offset_edges():
    """Eight clocks 25 ps apart, each sliding 1 ps a period past the data."""
    return np.sort(np.concatenate([np.arange(1e-9, 9e-9, 401e-12) + 25e-12 * k for k in range(8)]))


def test_decision_offset_known_delay():
    time = np.linspace(0, 10e-9, 100001)
    data = np.sin(2 * np.pi * time / 200e-12)            # crosses 0 every 100 ps
    edges = offset_edges()
    bits = (np.interp(edges + 7e-12, time, data) > 0).astype(int)
    assert characterise.decision_offset(time, data, edges, bits) == pytest.approx(7e-12, abs=0.7e-12)
    bits = (np.interp(edges - 7e-12, time, data) > 0).astype(int)
    assert characterise.decision_offset(time, data, edges, bits) == pytest.approx(-7e-12, abs=0.7e-12)


def test_decision_offset_refuses_unexplained_bits():
    time = np.linspace(0, 10e-9, 100001)
    data = np.sin(2 * np.pi * time / 200e-12)
    edges = offset_edges()
    bits = np.random.default_rng(1).integers(0, 2, edges.size)
    with pytest.raises(lane.LaneError):
        characterise.decision_offset(time, data, edges, bits)


def test_unwrap_codes_known_line():
    codes = np.arange(0, 128, 4)
    delays = (60e-12 + codes * 400e-12 / 128) % 400e-12
    full = characterise.unwrap_codes(codes, delays)
    assert full.shape == (128,)
    assert np.allclose(full, 60e-12 + np.arange(128) * 400e-12 / 128, atol=1e-15)


def test_unwrap_codes_refuses_a_backward_step():
    codes = np.arange(0, 128, 4)
    delays = 60e-12 + codes * 400e-12 / 128
    delays[5] = delays[3]
    with pytest.raises(lane.LaneError):
        characterise.unwrap_codes(codes, delays)
    with pytest.raises(lane.LaneError):
        characterise.unwrap_codes(codes[:3], delays[:3])
