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


# ----------------------------------------------------------------------------
# Sweep plan
# ----------------------------------------------------------------------------

STEP = PERIOD / 128


def test_holds_of_known_codes():
    assert [pi.code_hold(code) for code in (1, 2, 4, 15, 16, 32, 33, 64, 96, 127)] == \
           [2, 2, 2, 2, 2, 6, 2, 6, 6, 2]


def test_plan_visits_every_code_in_order():
    changes, windows, stop = pi.sweep_plan(0.3e-9, 60e-12, 6)
    assert [change.code for change in changes] == list(range(128))
    assert not any(change.late for change in changes)
    assert len(windows) == 128
    times = [change.time for change in changes]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert stop > windows[-1][1]


def test_plan_known_times():
    first = 0.3e-9
    changes, windows, _ = pi.sweep_plan(first, 60e-12, 6)
    # code 0 is measured after six periods, and code 1 comes 60 ps after that edge
    assert np.mean(windows[0]) == pytest.approx(first + 6 * PERIOD)
    assert changes[1].time == pytest.approx(first + 6 * PERIOD + 60e-12)
    # code 1 is held two periods and measured one step later than code 0
    assert np.mean(windows[1]) == pytest.approx(first + 8 * PERIOD + STEP)
    assert np.mean(windows[4]) - np.mean(windows[3]) == pytest.approx(2 * PERIOD + STEP)
    assert np.mean(windows[32]) - np.mean(windows[31]) == pytest.approx(6 * PERIOD + STEP)
    # every change comes after the edge that measures the code it leaves
    for change, window in zip(changes[1:], windows[:-1]):
        assert np.mean(window) < change.time < window[1]
    # 13 periods of settling and 124 codes of two and 3 of six
    _, windows, _ = pi.sweep_plan(first, 60e-12, 13)
    assert np.mean(windows[-1]) == pytest.approx(first + (13 + 124 * 2 + 3 * 6) * PERIOD + 127 * STEP)


def test_plan_rejects_bad_settings():
    with pytest.raises(ValueError):
        pi.sweep_plan(0.3e-9, 60e-12, 0)
    with pytest.raises(ValueError):
        pi.sweep_plan(0.3e-9, -1e-12, 6)
    with pytest.raises(ValueError):
        pi.sweep_plan(0.3e-9, PERIOD / 2, 6)


def test_changes_follow_their_measured_edges():
    changes, windows, _ = pi.sweep_plan(0.3e-9, 60e-12, 6)
    centres = np.array([np.mean(window) for window in windows])
    edges = np.sort(np.r_[centres + 20e-12, centres - PERIOD + 20e-12])
    measured = pi.measured_edges(edges, windows)
    assert measured == pytest.approx(centres + 20e-12)
    margins = pi.change_margins(changes, measured)
    assert margins == pytest.approx(np.full(127, 40e-12))
    # an output 80 ps late puts every change ahead of its edge
    late = pi.change_margins(changes, pi.measured_edges(edges + 60e-12, windows))
    assert np.all(late < 0)


def test_measured_edges_need_one_a_window():
    with pytest.raises(ValueError):
        pi.measured_edges([1e-9, 2e-9], [(0.9e-9, 1.1e-9), (1.2e-9, 1.4e-9)])
    with pytest.raises(ValueError):
        pi.change_margins([pi.Change(0.0, 0), pi.Change(1e-9, 1)], [0.5e-9])


# ----------------------------------------------------------------------------
# Duty error of each code
# ----------------------------------------------------------------------------

def test_code_duty_known_answer():
    # a clock whose high phase is 206 ps and low phase 194 ps: +3 ps
    rising = np.arange(1, 6) * PERIOD
    falling = rising + PERIOD / 2 + 3e-12
    duty = pi.code_duty(rising, falling, rising[1:4])
    assert duty == pytest.approx([3e-12] * 3, abs=1e-16)
    # and a high phase of 196 ps: -2 ps
    duty = pi.code_duty(rising, rising + PERIOD / 2 - 2e-12, rising[1:4])
    assert duty == pytest.approx([-2e-12] * 3, abs=1e-16)


def test_code_duty_cancels_an_even_drift():
    # every edge 0.5 ps later than the one before it, and a +1 ps duty error
    rising = np.arange(1, 6) * PERIOD + np.arange(0, 10, 2) * 0.5e-12
    falling = np.arange(1, 6) * PERIOD + PERIOD / 2 + np.arange(1, 11, 2) * 0.5e-12 + 1e-12
    assert pi.code_duty(rising, falling, rising[1:4]) == pytest.approx([1e-12] * 3, abs=1e-16)


def test_code_duty_needs_falling_edges_on_both_sides():
    with pytest.raises(ValueError):
        pi.code_duty([1e-9], [], [1e-9])
    with pytest.raises(ValueError):
        pi.code_duty([2e-9], [1.8e-9], [2e-9])
    with pytest.raises(ValueError):
        pi.code_duty([2e-9], [2.2e-9], [2e-9])


def test_single_bit_codes():
    codes = pi.single_bit_codes()
    assert len(codes) == 64
    assert codes[:4] == [1, 3, 5, 7] and 33 in codes and 127 in codes
    assert not {0, 2, 16, 32, 64, 96} & set(codes)


def test_worst_takes_the_largest_magnitude_either_order():
    assert pi.worst([1e-12, -3e-12, 2e-12]) == (pytest.approx(3e-12), 1)
    assert pi.worst([-1e-12, 3e-12, -2e-12]) == (pytest.approx(3e-12), 1)
    assert pi.worst([4e-12, -3e-12]) == (pytest.approx(4e-12), 0)
    assert pi.worst([-3e-12, 4e-12]) == (pytest.approx(4e-12), 1)
    with pytest.raises(ValueError):
        pi.worst([])
    with pytest.raises(ValueError):
        pi.worst([1.0, np.nan])


# ----------------------------------------------------------------------------
# Retime plan
# ----------------------------------------------------------------------------

WORD = 8 * PERIOD
LEADING, TRAILING = {"s0", "w0", "w1", "w2", "w3"}, {"s1", "w4"}


def test_retime_plan_visits_both_directions_of_every_pair():
    changes, cases, stop = pi.retime_plan(2e-9, 200e-12, (LEADING, TRAILING))
    codes = [change.code for change in changes]
    assert codes[:7] == [15, 16, 15, 31, 32, 31, 47]
    assert codes[-3:] == [127, 0, 127]
    measured = [change for change in changes[1:] if change.late]
    moves = {(before.code, after.code) for before, after in zip(changes, changes[1:]) if after.late}
    for low, high in pi.CODE_PAIRS:
        assert (low, high) in moves and (high, low) in moves
    assert len(measured) == len(cases) == 16
    assert stop == pytest.approx(cases[-1][1])


def test_retime_plan_times_and_orders():
    changes, cases, _ = pi.retime_plan(2e-9, 200e-12, (LEADING, TRAILING))
    # the first entry is launched 200 ps after the rising edge before the second falling edge
    assert changes[1].time == pytest.approx(2e-9 + WORD - WORD / 2 + 200e-12)
    assert cases[0] == pytest.approx((2e-9 + WORD, 2e-9 + 2 * WORD))
    # one change a word, and every measured one taken at its window's falling edge
    times = np.array([change.time for change in changes[1:]])
    assert np.diff(times) == pytest.approx(WORD)
    for change, (start, stop) in zip([c for c in changes if c.late], cases):
        assert change.time == pytest.approx(start - WORD / 2 + 200e-12)
        assert stop - start == pytest.approx(WORD)
    # both orders in both directions, on carries and on quadrant boundaries
    entries = [change for change in changes if change.late and change.code % 16 == 0]
    returns = [change for change in changes if change.late and change.code % 16 == 15]
    assert entries[0].late == LEADING and entries[2].late == TRAILING
    assert returns[0].late == TRAILING and returns[2].late == LEADING
    assert entries[1].late == LEADING and entries[3].late == TRAILING
    # jumps carry no skew
    assert changes[3].code == 31 and not changes[3].late


def test_retime_plan_rejects_bad_settings():
    with pytest.raises(ValueError):
        pi.retime_plan(2e-9, 200e-12, (LEADING,))
    with pytest.raises(ValueError):
        pi.retime_plan(2e-9, WORD, (LEADING, TRAILING))
    with pytest.raises(ValueError):
        pi.retime_plan(2e-9, 200e-12, (LEADING, TRAILING), ((15, 17),))


# ----------------------------------------------------------------------------
# Edge displacement
# ----------------------------------------------------------------------------

def edges_with(phases, start=0.0):
    """Rising edges one period apart, each moved by its phase."""
    return start + np.arange(len(phases)) * PERIOD + np.asarray(phases)


def test_displacement_clean_step_is_zero():
    phases = [0.0] * 6 + [STEP] * 8
    edges = edges_with(phases)
    case = [(5.5 * PERIOD, 14 * PERIOD)]
    assert pi.displacement(edges, case) == pytest.approx(0.0, abs=1e-9)


def test_displacement_known_answer():
    # old at 0, new one step later, one edge 2.5 steps late and one 1.5 steps early
    phases = [0.0] * 6 + [3.5 * STEP, -1.5 * STEP] + [STEP] * 6
    edges = edges_with(phases, 1e-9)
    case = [(1e-9 + 5.5 * PERIOD, 1e-9 + 14 * PERIOD)]
    assert pi.displacement(edges, case) == pytest.approx(2.5)


def test_displacement_edge_between_codes_counts_to_the_nearer():
    phases = [0.0] * 6 + [0.4 * STEP] + [STEP] * 6
    case = [(5.5 * PERIOD, 13 * PERIOD)]
    assert pi.displacement(edges_with(phases), case) == pytest.approx(0.4)


def test_displacement_sign_and_direction_do_not_matter():
    up = [0.0] * 6 + [-2.0 * STEP] + [STEP] * 6
    down = [0.0] * 6 + [2.0 * STEP] + [-STEP] * 6
    case = [(5.5 * PERIOD, 13 * PERIOD)]
    assert pi.displacement(edges_with(up), case) == pytest.approx(2.0)
    assert pi.displacement(edges_with(down), case) == pytest.approx(2.0)


def test_displacement_lost_period_counts_whole():
    edges = edges_with([0.0] * 14)
    edges = np.delete(edges, 8)
    case = [(5.5 * PERIOD, 14 * PERIOD)]
    assert pi.displacement(edges, case) == pytest.approx(128.0)


def test_displacement_worst_case_wins():
    phases = [0.0] * 6 + [1.0 * STEP] * 8 + [1.0 * STEP + 3.0 * STEP] + [0.0] * 7
    edges = edges_with(phases)
    cases = [(5.5 * PERIOD, 13.5 * PERIOD), (13.5 * PERIOD, 22 * PERIOD)]
    assert pi.displacement(edges, cases) == pytest.approx(3.0)
    assert pi.displacement(edges, cases[:1]) == pytest.approx(0.0, abs=1e-9)


def test_displacement_missing_edges_fail():
    edges = edges_with([0.0] * 10)
    with pytest.raises(ValueError):
        pi.displacement(edges, [(1.5 * PERIOD, 9 * PERIOD)])
    with pytest.raises(ValueError):
        pi.displacement(edges, [(5.5 * PERIOD, 7 * PERIOD)])
    with pytest.raises(ValueError):
        pi.displacement(edges, [])
    edges[7] = np.nan
    with pytest.raises(ValueError):
        pi.displacement(edges, [(5.5 * PERIOD, 9 * PERIOD)])


# ----------------------------------------------------------------------------
# Duty error and retimed pin spread
# ----------------------------------------------------------------------------

def square(high, periods=10, points=4000):
    """A +-1 clock that is high for high seconds of every period, with 1 ps ramps."""
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    phase = time % PERIOD
    ramp = 1e-12
    value = np.clip(np.minimum(phase, high - phase) / ramp * 2, -1, 1)
    return time, value


def test_duty_error_known_answer():
    time, value = square(PERIOD / 2 + 3e-12)
    windows = [(2 * PERIOD, 5 * PERIOD), (6 * PERIOD, 8 * PERIOD)]
    assert pi.duty_error(time, value, windows) == pytest.approx(3e-12, abs=0.05e-12)
    time, value = square(PERIOD / 2 - 2e-12)
    assert pi.duty_error(time, value, windows) == pytest.approx(-2e-12, abs=0.05e-12)


def test_duty_error_needs_a_whole_high_phase():
    time, value = square(PERIOD / 2)
    with pytest.raises(ValueError):
        pi.duty_error(time, value, [(9.9 * PERIOD, 10 * PERIOD)])


def step_wave(time, at, rising=True, edge=30e-12):
    value = 0.6 * (1 + np.tanh((time - at) / edge))
    return value if rising else 1.2 - value


def test_retime_spread_known_answer():
    time = np.linspace(0, 10e-9, 100001)
    pins = {"w4": step_wave(time, 1.30e-9), "w3": step_wave(time, 1.31e-9, False),
            "w0": step_wave(time, 1.317e-9, False), "s1": np.zeros_like(time),
            "w1": step_wave(time, 5.30e-9) + step_wave(time, 5.304e-9, False) - 1.2}
    spread = pi.retime_spread(time, pins, [1e-9, 5e-9], 0.6, 1.6e-9)
    assert spread == pytest.approx(17e-12, abs=0.1e-12)


def test_retime_spread_needs_two_pins():
    time = np.linspace(0, 10e-9, 10001)
    pins = {"w4": step_wave(time, 1.3e-9), "w3": np.zeros_like(time)}
    with pytest.raises(ValueError):
        pi.retime_spread(time, pins, [1e-9], 0.6, 1.6e-9)


# ----------------------------------------------------------------------------
# Code pin edges and clock shape
# ----------------------------------------------------------------------------

def test_pin_edges_known_moves():
    changes = [pi.Change(0.0, 15), pi.Change(1e-9, 16), pi.Change(2e-9, 17)]
    edges = pi.pin_edges(changes)
    assert edges["w4"] == [(1e-9, 1)]
    assert edges["w0"] == [(1e-9, 0), (2e-9, 1)]
    assert edges["w1"] == [(1e-9, 0)]
    assert edges["s0"] == [] and edges["s1"] == []


def test_pin_edges_skew_only_late_pins_of_each_change():
    changes = [pi.Change(0.0, 15), pi.Change(1e-9, 16, frozenset({"w0", "w1"})), pi.Change(2e-9, 17)]
    edges = pi.pin_edges(changes, 20e-12)
    assert edges["w4"] == [(1e-9, 1)]
    assert edges["w1"] == [(1e-9 + 20e-12, 0)]
    assert edges["w0"] == [(1e-9 + 20e-12, 0), (2e-9, 1)]


def test_pin_edges_quadrant_moves_one_sign():
    changes = [pi.Change(0.0, 31), pi.Change(1e-9, 32)]
    edges = pi.pin_edges(changes)
    assert edges["s0"] == [(1e-9, 1)]
    assert all(edges[pin] == [] for pin in ("s1", "w0", "w1", "w2", "w3", "w4"))


def test_pin_edges_rejects_negative_skew():
    with pytest.raises(ValueError):
        pi.pin_edges([pi.Change(0.0, 0)], -1e-12)


def test_sharpness_gives_edge():
    for edge in (16e-12, 40e-12):
        k = pi.sharpness(edge)
        time = np.linspace(0, PERIOD / 4, 200001)
        clock = np.tanh(k * np.sin(2 * np.pi * time / PERIOD)) / np.tanh(k)
        assert 2 * np.interp(0.8, clock, time) == pytest.approx(edge, rel=1e-4)
    assert pi.sharpness(16e-12) > 2 * pi.sharpness(40e-12)


@pytest.mark.parametrize("edge", [0.0, -1e-12, 100e-12])
def test_sharpness_rejects_bad_edge(edge):
    with pytest.raises(ValueError):
        pi.sharpness(edge)
