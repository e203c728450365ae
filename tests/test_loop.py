# ============================================================================
# tests/test_loop.py : cycle twin of the logic's loop
# ============================================================================
import pytest

from fanburst import interpolator, loop, prbs

PREAMBLE = 0x55555555          # 1010 with bit 0 first
EARLY    = PREAMBLE            # edge equal to the bit before it
LATE     = PREAMBLE ^ 0xFFFFFFFF


def word_of(bits):
    return sum(int(bit) << index for index, bit in enumerate(bits))


def run_to(machine, state, data, edge, limit=200):
    outputs = machine.step(data, edge, 1)
    for _ in range(limit):
        if outputs["state"] == state:
            return outputs
        outputs = machine.step(data, edge)
    raise AssertionError(f"state {state} not reached")


# ----------------------------------------------------------------------------
# Votes and codes
# ----------------------------------------------------------------------------

def test_votes_early_and_late():
    assert loop.counts(PREAMBLE, EARLY, 0, 0) == (32, 0, 32, 32)
    assert loop.counts(PREAMBLE, LATE, 0, 1) == (0, 32, 32, 32)
    assert loop.counts(0, 0, 0, 0) == (0, 0, 0, 0)
    assert loop.counts(0xFFFFFFFF, PREAMBLE, 1, 0) == (0, 0, 0, 32)


def test_votes_boundary_with_word_before():
    # one transition, between bit 31 of the word before and bit 0
    assert loop.counts(0xFFFFFFFF, 0xFFFFFFFF, 0, 0)[:3] == (1, 0, 1)
    assert loop.counts(0xFFFFFFFF, 0xFFFFFFFF, 0, 1)[:3] == (0, 1, 1)


@pytest.mark.parametrize("code", [0, 15, 16, 31, 32, 63, 64, 95, 96, 127])
def test_reflected_weights_match_interpolator(code):
    quadrant, weight = loop.reflected(code)
    switches = interpolator.switches(code)
    assert (quadrant >> 1, quadrant & 1, weight) == (switches.s1, switches.s0, switches.weight)


def test_quadrant_boundaries_move_one_unit():
    for code in (31, 63, 95, 127):
        assert loop.reflected(code)[1] == loop.reflected((code + 1) % 128)[1]
    assert loop.pi_codes(120, 10) == {"pi_d0": 2, "pi_e0": 120, "pi_d1": 34, "pi_e1": 24}


def test_data_offset_moves_data_codes_only():
    machine = loop.Loop({"override": 1, "override_code": 120})
    for _ in range(3):
        machine.step(0, 0)
    machine.write("f", 118)
    assert machine.step(0, 0)["pi_d0"] == 120
    outputs = machine.step(0, 0)
    assert (outputs["pi_d0"], outputs["pi_e0"], outputs["pi_d1"], outputs["pi_e1"]) == (110, 120, 14, 24)


# ----------------------------------------------------------------------------
# Sequencer and loop filter
# ----------------------------------------------------------------------------

def test_binary_search_steps():
    machine = loop.Loop({"settle": 2})
    machine.step(PREAMBLE, EARLY, 1)
    seen = []
    for _ in range(48):
        outputs = machine.step(PREAMBLE, EARLY)
        if not seen or outputs["c"] != seen[-1]:
            seen.append(outputs["c"])
    assert seen[:5] == [0, 8, 12, 14, 15]

    machine = loop.Loop({"settle": 2})
    machine.step(PREAMBLE, LATE, 1)
    seen = []
    for _ in range(48):
        outputs = machine.step(PREAMBLE, LATE)
        if not seen or outputs["c"] != seen[-1]:
            seen.append(outputs["c"])
    assert seen[:5] == [0, 120, 116, 114, 113]


def test_proportional_and_integral_terms():
    machine = loop.Loop({"settle": 2, "decimation": 1, "integral_gain": 5})
    run_to(machine, loop.TRACK, PREAMBLE, EARLY)
    assert machine.wait == 0 and machine.freq == 0
    phase = machine.phase
    machine.step(PREAMBLE, EARLY)
    assert machine.phase - phase == loop.HALF_CODE
    assert machine.freq == 5
    machine.step(PREAMBLE, EARLY)
    assert machine.phase - phase == 2 * loop.HALF_CODE + 5
    assert machine.freq == 10


def test_fast_words_decide_every_word():
    machine = loop.Loop({"settle": 2, "decimation": 2, "integral_gain": 0})
    run_to(machine, loop.TRACK, PREAMBLE, EARLY)
    phase = machine.phase
    for word in range(loop.FAST_WORDS):
        machine.step(PREAMBLE, EARLY)
        assert machine.phase - phase == (word + 1) * loop.HALF_CODE
    assert machine.lock_count == 0
    machine.step(PREAMBLE, EARLY)
    assert machine.phase - phase == loop.FAST_WORDS * loop.HALF_CODE


@pytest.mark.parametrize("decimation", range(loop.DECIMATION_MIN, loop.DECIMATION_MAX + 1))
def test_lock_after_fast_words_latency_and_two_decisions(decimation):
    machine = loop.Loop({"decimation": decimation})
    run_to(machine, loop.TRACK, PREAMBLE, EARLY)
    words = 0
    while not machine.locked:
        machine.step(PREAMBLE, EARLY)
        words += 1
        assert words < 60
    assert words == loop.FAST_WORDS + loop.LOCK_WAIT + decimation * loop.LOCK_DECISIONS


def test_load_reaches_the_codes_at_its_own_edge():
    machine = loop.Loop({"settle": 2})
    outputs = run_to(machine, loop.SEARCH, PREAMBLE, EARLY)
    while outputs["c"] == 0:
        outputs = machine.step(PREAMBLE, EARLY)
    assert machine.c == outputs["c"] == loop.SEARCH_FIRST
    assert outputs["pi_d0"] == loop.SEARCH_FIRST and outputs["pi_e1"] == loop.SEARCH_FIRST + 32


def test_silence_after_the_preamble_times_out():
    machine = loop.Loop({"timeout": 30})
    outputs = run_to(machine, loop.TRACK, PREAMBLE, EARLY)
    for _ in range(200):
        outputs = machine.step(0, 0)
        if outputs["timed_out"]:
            break
    assert outputs["timed_out"] and not outputs["locked"]
    assert outputs["state"] == loop.TIMEOUT
    assert machine.words == 30 + loop.ACQUIRE_WORDS + 1


def test_decisions_without_transitions_do_not_count():
    machine = loop.Loop({"decimation": 1})
    run_to(machine, loop.TRACK, PREAMBLE, EARLY)
    for _ in range(40):
        machine.step(0, 0)
    assert machine.lock_count == 0 and not machine.locked


@pytest.mark.parametrize("decimation", range(loop.DECIMATION_MIN, loop.DECIMATION_MAX + 1))
def test_freq_scaled_when_fast_words_end(decimation):
    machine = loop.Loop({"decimation": decimation, "integral_gain": 7})
    run_to(machine, loop.TRACK, PREAMBLE, EARLY)
    for _ in range(loop.FAST_WORDS):
        machine.step(PREAMBLE, EARLY)
    learnt = machine.freq
    machine.step(PREAMBLE, EARLY)
    expect = learnt + 7 if decimation == 1 else learnt * decimation
    assert learnt == 7 * loop.FAST_WORDS and machine.freq == expect


def test_search_waits_at_least_the_settle_minimum():
    machine = loop.Loop({"settle": 2})
    run_to(machine, loop.SEARCH, PREAMBLE, EARLY)
    for _ in range(3):
        machine.step(PREAMBLE, EARLY)
    assert machine.c == loop.SEARCH_FIRST and machine.wait == loop.SETTLE_MIN - 1
    machine.registers.write("settle", 12)
    for _ in range(loop.SETTLE_MIN):
        machine.step(PREAMBLE, EARLY)
    assert machine.c == loop.SEARCH_FIRST + loop.SEARCH_FIRST // 2 and machine.wait == loop.SETTLE_MAX


def test_decimation_sums_votes():
    machine = loop.Loop({"settle": 2, "decimation": loop.DECIMATION_MAX, "integral_gain": 0})
    run_to(machine, loop.TRACK, PREAMBLE, EARLY)
    for _ in range(loop.FAST_WORDS):
        machine.step(PREAMBLE, EARLY)
    phase = machine.phase
    for _ in range(loop.DECIMATION_MAX - 1):
        machine.step(PREAMBLE, EARLY)
        assert machine.phase == phase
    machine.step(PREAMBLE, EARLY)
    assert machine.phase - phase == loop.HALF_CODE


def test_edges_alone_move_c_by_16():
    machine = loop.Loop()
    machine.step(0xFFFFFFFF, PREAMBLE, 1)
    for _ in range(8):
        outputs = machine.step(0xFFFFFFFF, PREAMBLE)
    assert machine.shifted == 1
    assert outputs["c"] == 16 and outputs["state"] == loop.SEARCH
    assert machine.step_size == loop.SEARCH_FIRST


def detected(*words):
    """A sequencer fed (data, edge) transition counts from a burst start."""
    machine = loop.Loop()
    machine._sequence(0, 0, 0, 1)
    for data_count, edge_count in words:
        machine._sequence(0, data_count, edge_count, 0)
    return machine


def test_shift_when_edges_toggle_more_than_data():
    # enough data transitions to search, but fewer than the edges show
    machine = detected((24, 24), (24, 32))
    assert (machine.c, machine.shifted, machine.state) == (16, 1, loop.SEARCH)
    assert machine.wait == loop.SETTLE_MIN
    machine = detected((24, 24), (32, 24))
    assert (machine.c, machine.shifted, machine.state) == (0, 0, loop.SEARCH)
    machine = detected((24, 24), (32, 32))
    assert (machine.c, machine.shifted, machine.state) == (0, 0, loop.SEARCH)


def search_codes(votes, settle=3):
    """Codes after each search step, the sequencer fed these votes a word."""
    machine = detected((32, 32), (32, 32))
    machine.registers.write("settle", settle)
    codes = []
    for value in votes:
        before = machine.c
        machine._sequence(value, 32, 32, 0)
        if machine.c != before or machine.wait == max(settle, loop.SETTLE_MIN):
            codes.append(machine.c)
    return codes


def test_search_step_votes_on_its_last_two_words():
    # the first step waits one word, later steps skip their stale words
    stale = loop.SETTLE_MIN - 1
    assert search_codes([-4, 20] + [-32] * stale + [-4, 20]) == [8, 12]
    assert search_codes([4, -20] + [32] * stale + [4, -20]) == [120, 116]
    assert search_codes([0, 0]) == [0]


def test_latency_of_a_word():
    machine = loop.Loop({"settle": 2, "decimation": 1, "integral_gain": 0})
    run_to(machine, loop.TRACK, PREAMBLE, EARLY)
    for _ in range(10):
        outputs = machine.step(0, 0)
    before = outputs["c"]
    moved = None
    for attempt in range(2):
        machine.step(PREAMBLE, EARLY)
        for delay in range(1, 10):
            if machine.step(0, 0)["c"] != before and moved is None:
                moved = delay
    assert moved == loop.LATENCY_WORDS


def test_time_out_without_transitions():
    machine = loop.Loop({"timeout": 10})
    outputs = machine.step(0, 0, 1)
    for count in range(1, 20):
        outputs = machine.step(0, 0)
        if outputs["timed_out"]:
            break
    assert count == 11 + loop.START_WORDS
    assert outputs["state"] == loop.TIMEOUT and not outputs["locked"]


# ----------------------------------------------------------------------------
# PRBS7 checker
# ----------------------------------------------------------------------------

def test_prbs_checker_counts_each_error_once():
    bits = prbs.prbs7(32 * 40)
    words = [word_of(bits[32 * i:32 * i + 32]) for i in range(40)]
    machine = loop.Loop()
    for word in words[:10]:
        machine.step(word, 0)
    machine.clear_errors()
    machine.step(words[10], 0)
    assert machine.prbs_errors == 0
    for index, word in enumerate(words[11:], start=11):
        if index in (15, 22):
            word ^= 1 << 7
        if index == 23:
            word ^= 1 << 30
        machine.step(word, 0)
    assert machine.prbs_errors == 3


def test_prbs_checker_never_locks_on_zeros():
    machine = loop.Loop()
    for _ in range(10):
        machine.step(0, 0)
    assert machine.sync == 0


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("data, edge, start", [(-1, 0, 0), (1 << 32, 0, 0), (0, 2.0, 0),
                                               (True, 0, 0), (0, 0, 2), (None, 0, 0)])
def test_garbled_step_fails(data, edge, start):
    with pytest.raises(loop.LoopError):
        loop.Loop().step(data, edge, start)


def test_garbled_registers_fail():
    with pytest.raises(loop.LoopError):
        loop.Loop({"decimations": 2})
    with pytest.raises(loop.LoopError):
        loop.Loop({"ctle_table": [0] * 15})
    with pytest.raises(loop.LoopError):
        loop.Loop({"timeout": 2.5})


def test_clamped_registers():
    assert loop.Loop({"decimation": 0}).registers.decimation == loop.DECIMATION_MIN
    assert loop.Loop({"decimation": 7}).registers.decimation == loop.DECIMATION_MAX
    assert loop.Loop({"cal_words": 0}).registers.cal_words == 1
    for value in range(16):
        assert loop.SETTLE_MIN <= loop.Loop({"settle": value}).registers.settle <= loop.SETTLE_MAX


def test_load_takes_the_data_offset_of_the_word_before():
    # f written in the word before a search load reaches the data codes a
    # word after the load, as the registered load candidates give it
    machine = loop.Loop({"settle": 2})
    run_to(machine, loop.SEARCH, PREAMBLE, EARLY)
    while machine.wait != 1:
        machine.step(PREAMBLE, EARLY)
    machine.write("f", 5)
    machine.step(PREAMBLE, EARLY)
    outputs = machine.step(PREAMBLE, EARLY)
    assert outputs["c"] == loop.SEARCH_FIRST and outputs["pi_d0"] == loop.SEARCH_FIRST
    outputs = machine.step(PREAMBLE, EARLY)
    assert outputs["pi_d0"] == loop.SEARCH_FIRST + 5


def test_detection_threshold_above_random_data():
    # random data gives 32 transitions in 64 bits, a 1010 preamble 64
    assert 48 <= loop.Registers().detect_min <= 56


# ----------------------------------------------------------------------------
# Synchronised inputs and code override
# ----------------------------------------------------------------------------

def access(machine, address, write=0, value=0, limit=8):
    """Four-phase port access; returns the read data and the edges taken."""
    for edges in range(1, limit + 1):
        outputs = machine.step(0, 0, 0, (1, address, write, value))
        if outputs["acknowledge"]:
            break
    else:
        raise AssertionError("no acknowledge")
    read = outputs["read_data"]
    for _ in range(limit):
        if not machine.step(0, 0)["acknowledge"]:
            return read, edges
    raise AssertionError("acknowledge held")


def test_port_access_through_synchroniser():
    machine = loop.Loop()
    read, edges = access(machine, loop.FIELDS["timeout"][0], 1, 517)
    assert edges == 4 and machine.registers.timeout == 517
    assert access(machine, loop.FIELDS["timeout"][0])[0] == 517
    assert access(machine, loop.LATENCY_ADDRESS)[0] == loop.LATENCY_WORDS
    assert access(machine, loop.FIELDS["decimation"][0], 1, 0)[0] == 2
    assert access(machine, loop.FIELDS["decimation"][0])[0] == loop.DECIMATION_MIN


def test_held_request_is_taken_once():
    machine = loop.Loop()
    for _ in range(20):
        machine.step(0, 0, 0, (1, loop.ERRORS_ADDRESS, 1, 0))
    assert machine.step(0, 0, 0, (1, loop.FIELDS["f"][0], 1, 9))["acknowledge"]
    assert machine.registers.f == 0


def test_override_moves_in_search_steps():
    machine = loop.Loop({"override": 1, "override_code": 70})
    codes = [machine.step(0, 0)["c"] for _ in range(24)]
    machine.write("override", 0)
    codes += [machine.step(0, 0)["c"] for _ in range(24)]
    moves = [(after - before + 64) % 128 - 64 for before, after in zip(codes, codes[1:])]
    assert 70 in codes and codes[-1] == 0
    assert max(abs(move) for move in moves) <= loop.SEARCH_FIRST
    assert [move for move in moves if move] == [-8] * 7 + [-2] + [8] * 7 + [2]
    assert all(not (first and second) for first, second in zip(moves, moves[1:]))


# ----------------------------------------------------------------------------
# PRBS7 checker pipeline
# ----------------------------------------------------------------------------

def test_prbs_count_held_in_preamble():
    machine = loop.Loop()
    errors = 0
    for _ in range(40):
        machine.step(PREAMBLE, 0)
        errors = max(errors, machine.word_errors)
    assert errors == 32 and machine.sync == 0 and machine.prbs_errors == 0


def test_prbs_sync_lost_and_found_again():
    bits = prbs.prbs7(32 * 60)
    words = [word_of(bits[32 * i:32 * i + 32]) for i in range(60)]
    machine = loop.Loop()
    for word in words[:10]:
        machine.step(word, 0)
    assert machine.sync == 1
    for word in words[10:20]:
        machine.step(word ^ 0x0F0F0F0F, 0)
    assert machine.sync == 0
    for word in words[20:34]:
        machine.step(word, 0)
    assert machine.sync == 1
