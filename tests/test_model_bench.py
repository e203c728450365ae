# ============================================================================
# tests/test_model_bench.py : clock drift measures and the model rows
# ============================================================================
import numpy as np
import pytest

from fanburst import characterise, lane, link, loop, model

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
    table = [{"decimation": 2, "settle": 7}, {"decimation": 3, "settle": 7}, {"decimation": 2, "settle": 8}]
    bench.lock_rows(chars, codes, figures, starts=6, table=table)
    assert figures["lock_starts_short"] == figures["lock_starts_long"] == 6
    assert figures["lock_settings"] == 3 and figures["lock_starts_setting"] == 6
    assert figures["lock_failures"] == max(figures[f"lock_failures_{bench.label(setting)}"] for setting in table)
    for name in ("short", "long"):
        assert 0 < figures[f"lock_ui_{name}"] <= link.LOCK_RUN_UI
        assert figures[f"lock_ui_{name}"] == max(figures[f"lock_ui_{name}_{bench.label(setting)}"]
                                                 for setting in table)


def test_track_rows_take_the_worst_sign(synthetic, load_bench):
    bench = load_bench("model")
    chars, codes = synthetic
    figures = {}
    bench.track_rows(chars, codes, 3e-12, 0.5e-12, figures, bits=3000)
    assert figures["track_phase_ui"] == max(figures["track_phase_ui_plus"], figures["track_phase_ui_minus"])
    assert figures["track_errors"] == figures["track_errors_plus"] + figures["track_errors_minus"]
    assert figures["track_bits"] >= 3000


def fake_burst(lock_ui, good=True, phase=0.05):
    return link.Burst(good, float(lock_ui), not good, phase if good else 0.0, 0, 0 if not good else 1024, [])


def test_lock_failure_counts_against_the_row(synthetic, monkeypatch, load_bench):
    # A burst that never locks must count as a failure at the run's length.
    bench = load_bench("model")
    chars, codes = synthetic
    missed = link.Burst(False, float(link.LOCK_RUN_UI), True, 0.0, 0, 0, [])
    monkeypatch.setattr(bench.link, "lock_starts", lambda *args, **kwargs: [missed] * 3)
    monkeypatch.setattr(bench, "start_bursts", lambda *args: [missed] * len(args[4]))
    figures = {}
    table = [{"decimation": 2, "settle": 7}, {"decimation": 3, "settle": 7}]
    bench.lock_rows(chars, codes, figures, starts=3, table=table)
    assert figures["lock_failures"] == 6
    assert figures["lock_failures_total"] == 12
    assert figures["lock_ui_long"] == link.LOCK_RUN_UI
    assert figures["lock_phase_ui_long"] == 1.0


def test_lock_rows_report_the_worst_setting(synthetic, monkeypatch, load_bench):
    # Lock time grows with decimation and settle, and at settle 1 a start
    # locks off eye centre.
    bench = load_bench("model")
    chars, codes = synthetic

    def bursts(registers, count):
        lock_ui = 1000 + 100 * registers["decimation"] + 10 * registers["settle"]
        results = [fake_burst(lock_ui - 32 * index) for index in range(count)]
        if registers["settle"] == 1:
            results[0] = fake_burst(lock_ui, phase=0.3)
        return results

    monkeypatch.setattr(bench.link, "lock_starts",
                        lambda *args, **kwargs: bursts(kwargs["registers"], args[3]))
    monkeypatch.setattr(bench, "start_bursts", lambda *args: bursts(args[6], len(args[4])))
    table = [{"decimation": 2, "settle": 7}, {"decimation": 4, "settle": 9},
             {"decimation": 1, "settle": 1}, {"decimation": 3, "settle": 3}]
    figures = {}
    bench.lock_rows(chars, codes, figures, starts=40, table=table)
    assert figures["lock_ui_short"] == figures["lock_ui_short_d4_s9"] == 1490
    assert figures["lock_worst_decimation_long"] == 4 and figures["lock_worst_settle_long"] == 9
    assert figures["lock_failures_d1_s1"] == 2 and figures["lock_failures"] == 2
    assert figures["lock_failures_d2_s7"] == figures["lock_failures_d4_s9"] == 0
    assert figures["lock_phase_ui_short"] == figures["lock_phase_ui_d1_s1"] == 0.3
    assert figures["lock_phase_ui_d2_s7"] == 0.05
    assert figures["lock_starts_short"] == 40 and figures["lock_starts_setting"] == 40


# ----------------------------------------------------------------------------
# Register settings and the starts at each
# ----------------------------------------------------------------------------

def test_settings_cover_every_stored_pair_reset_first(load_bench):
    bench = load_bench("model")
    table = bench.settings()
    reset = loop.Registers()
    assert table[0] == {"decimation": reset.decimation, "settle": reset.settle}
    assert len(table) == len({bench.label(setting) for setting in table})
    decimations = {loop.clamp("decimation", value) for value in range(8)}
    settles = {loop.clamp("settle", value) for value in range(16)}
    assert {(setting["decimation"], setting["settle"]) for setting in table} == \
        {(decimation, settle) for decimation in decimations for settle in settles}


def test_settings_follow_the_register_clamp(monkeypatch, load_bench):
    # A register that refuses a settle below 5 and stores decimations 1 to 3
    bench = load_bench("model")

    def refusing(name, value):
        if name == "settle" and value < 5:
            raise loop.LoopError("refused")
        return min(max(value, 1), 3) if name == "decimation" else value

    monkeypatch.setattr(bench.loop, "clamp", refusing)
    table = bench.settings()
    assert {setting["decimation"] for setting in table} == {1, 2, 3}
    assert {setting["settle"] for setting in table} == set(range(5, 16))
    assert len(table) == 33


def test_setting_starts_share_a_fixed_count(load_bench):
    bench = load_bench("model")
    assert bench.setting_starts(64, 1000) == bench.SETTING_RUNS // 63
    assert bench.setting_starts(3, 1000) == bench.SETTING_RUNS // 2
    assert bench.setting_starts(64, 10) == 10
    assert bench.setting_starts(1000, 1000) == bench.SETTING_MIN
    assert bench.setting_starts(1, 1000) == 0


def test_hardest_keeps_the_failures_and_the_latest_locks(load_bench):
    bench = load_bench("model")
    results = [fake_burst(1568, phase=0.01 * (index % 7)) for index in range(100)]
    for index in (5, 50, 77):
        results[index] = fake_burst(1856)
    results[12] = fake_burst(link.LOCK_RUN_UI, good=False)
    results[30] = fake_burst(1568, phase=0.14)
    chosen = bench.hardest(results, 20, seed=1)
    assert len(chosen) == len(set(chosen)) == 20 and chosen == sorted(chosen)
    assert {5, 12, 30, 50, 77} <= set(chosen)
    assert chosen == bench.hardest(results, 20, seed=1)
    assert bench.hardest(results[:8], 20, seed=1) == list(range(8))


def test_start_bursts_repeat_the_starts_of_lock_starts(synthetic, load_bench):
    bench = load_bench("model")
    chars, codes = synthetic
    every = link.lock_starts(chars["long"], "long", codes["long"], 6, bench.OFFSET_V, seed=2, ppm=bench.LOCK_PPM)
    some = bench.start_bursts(chars["long"], "long", codes["long"], 6, [1, 4], 2, None)
    for index, result in zip([1, 4], some):
        assert (result.lock_ui, result.phase_ui, result.errors) == \
            (every[index].lock_ui, every[index].phase_ui, every[index].errors)


# ----------------------------------------------------------------------------
# Code delay in the characterisation
# ----------------------------------------------------------------------------

def test_saved_characterisation_keeps_the_code_delay():
    import json

    data = model.synthetic("long")
    data["code_delay_s"] = 2.04e-9
    text = json.loads(json.dumps(model.to_json(data)))
    assert text["code_delay_s"] == 2.04e-9
    assert model.characterisation(text)["code_delay_s"] == pytest.approx(2.04e-9)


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
