# ============================================================================
# tests/test_model_bench.py : clock drift measures and the model rows
# ============================================================================
import numpy as np
import pytest

from fanburst import characterise, lane, link, model

PERIOD = characterise.PERIOD


def clock(delay, period=PERIOD, stop=4.4e-9, step=1e-12):
    time = np.arange(0.0, stop + step / 2, step)
    return time, np.sin(2 * np.pi * (time - delay) / period)


# ----------------------------------------------------------------------------
# Settled clock delay and its change
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [37e-12, 123e-12, 390e-12])
def test_settled_delay_known_answer(delay):
    time, value = clock(delay)
    found = characterise.settled_delay(time, value, 4.4e-9, 10e-12, "test")
    assert found == pytest.approx((delay - 10e-12) % PERIOD, abs=0.05e-12)


def test_settled_delay_refuses_a_moving_clock():
    time, value = clock(100e-12, period=PERIOD + 5e-12)
    with pytest.raises(lane.LaneError):
        characterise.settled_delay(time, value, 4.4e-9, 10e-12, "test")


def test_settled_delay_refuses_too_few_edges():
    time, value = clock(100e-12, period=2e-9)
    with pytest.raises(lane.LaneError):
        characterise.settled_delay(time, value, 4.4e-9, 10e-12, "test")


def test_settled_delay_refuses_garbled_waveform():
    time, value = clock(100e-12)
    value[100] = np.nan
    with pytest.raises(ValueError):
        characterise.settled_delay(time, value, 4.4e-9, 10e-12, "test")


@pytest.mark.parametrize("after, before, expect", [
    (5e-12, 395e-12, 10e-12), (395e-12, 5e-12, -10e-12),
    (164e-12, 161e-12, 3e-12), (161e-12, 164e-12, -3e-12)])
def test_delay_change_across_the_period(after, before, expect):
    assert characterise.delay_change(after, before) == pytest.approx(expect, abs=1e-18)


def test_clock_delay_at_refuses_a_large_supply_scale():
    with pytest.raises(lane.LaneError):
        characterise.clock_delay_at(0.0, supply=1.3)


# ----------------------------------------------------------------------------
# Rows on the synthetic characterisation
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def synthetic():
    chars = {name: model.characterisation(model.synthetic(name)) for name in ("short", "long", "20db")}
    codes = {name: model.choose_ctle(char)[0] for name, char in chars.items()}
    return chars, codes


def test_lock_rows_count_every_start(synthetic, load_bench):
    bench = load_bench("model")
    chars, codes = synthetic
    figures = {}
    bench.lock_rows(chars, codes, figures, starts=6)
    assert figures["lock_starts_short"] == figures["lock_starts_long"] == 6
    assert figures["lock_failures"] == figures["lock_failures_short"] + figures["lock_failures_long"]
    assert 0 < figures["lock_ui_short"] <= link.LOCK_RUN_UI
    assert 0 < figures["lock_ui_long"] <= link.LOCK_RUN_UI


def test_track_rows_take_the_worst_sign(synthetic, load_bench):
    bench = load_bench("model")
    chars, codes = synthetic
    figures = {}
    bench.track_rows(chars, codes, 3e-12, 0.5e-12, figures, bits=3000)
    assert figures["track_phase_ui"] == max(figures["track_phase_ui_plus"], figures["track_phase_ui_minus"])
    assert figures["track_errors"] == figures["track_errors_plus"] + figures["track_errors_minus"]
    assert figures["track_bits"] >= 3000


def test_lock_failure_counts_against_the_row(synthetic, monkeypatch, load_bench):
    # A burst that never locks must count as a failure at the run's length.
    bench = load_bench("model")
    chars, codes = synthetic
    missed = link.Burst(False, float(link.LOCK_RUN_UI), True, 0.0, 0, 0, [])
    monkeypatch.setattr(bench.link, "lock_starts", lambda *args, **kwargs: [missed] * 3)
    figures = {}
    bench.lock_rows(chars, codes, figures, starts=3)
    assert figures["lock_failures"] == 6
    assert figures["lock_ui_long"] == link.LOCK_RUN_UI
    assert figures["lock_phase_ui_long"] == 1.0


# ----------------------------------------------------------------------------
# Training trace
# ----------------------------------------------------------------------------

def test_training_trace_draws_one_burst(tmp_path):
    import json
    from fanburst import plots

    source = tmp_path / "long.json"
    source.write_text(json.dumps(model.to_json(model.synthetic("long"))))
    target = tmp_path / "trace.png"
    result = plots.training_trace(source, target, "synthetic")
    assert target.stat().st_size > 1000
    assert result.locked and len(result.trace) == plots.TRACE_RUN // link.WORD_BITS
    assert [ui for ui, _, _ in result.trace[:2]] == [32, 64]


def test_training_trace_refuses_a_garbled_characterisation(tmp_path):
    from fanburst import plots

    source = tmp_path / "long.json"
    source.write_text('{"ctle": {}}')
    with pytest.raises(ValueError):
        plots.training_trace(source, tmp_path / "trace.png", "garbled")


def test_lane_eye_reads_the_attempt_that_ran(tmp_path):
    from fanburst import plots
    for name in ("lane", "lane_1"):
        (tmp_path / name).mkdir()
        (tmp_path / name / f"{name}.sp").write_text(f".control\nwrdata lane.dat v(a_{name}) v(b)\n.endc\n")
    run = plots._lane_run(tmp_path, "ctle_code = 4\nlane_attempt = 1\n")
    assert run == tmp_path / "lane_1"
    assert plots._lane_columns(run) == ["a_lane_1", "b"]
    assert plots._lane_columns(plots._lane_run(tmp_path, "lane_attempt = 0\n")) == ["a_lane", "b"]
    with pytest.raises(ValueError):
        plots._lane_run(tmp_path, "ctle_code = 4\n")
