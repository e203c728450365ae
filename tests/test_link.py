# ============================================================================
# tests/test_link.py : sampler model and loop runs
# ============================================================================
import numpy as np
import pytest

from fanburst import link, model, prbs

UI = link.UI
FREQ = np.linspace(10e6, 40e9, 2000)


def delay_response(gain, delay):
    return {"freq": FREQ, "h": gain * np.exp(-2j * np.pi * FREQ * delay)}


def plain(delays=None):
    """Pure delays: 0.5 at 1 ns to the LA input, then 2.0 at 10 ps, a
    1.9 V swing that hardly limits, and a linear code table."""
    la = delay_response(2.0, 10e-12)
    la["swing_mvppd"] = 1900.0
    table = 60e-12 + np.arange(128) * 400e-12 / 128 if delays is None else delays
    return model.characterisation({"ctle": {code: delay_response(0.5, 1e-9) for code in range(8)},
                                   "la": la, "sampler_offset_s": 6e-12, "clock_delay_s": table,
                                   "code_delay_s": 2.05e-9})


def codes_for(c, f=0, ctle=0):
    return {"pi_d0": (c + f) % 128, "pi_e0": c % 128, "pi_d1": (c + f + 32) % 128,
            "pi_e1": (c + 32) % 128, "ctle_code": ctle}


def quiet(char=None, **options):
    options.setdefault("rj_rms_ui", 0.0)
    options.setdefault("dj_pp_ui", 0.0)
    return link.Link(char or plain(), "long", 0, options.pop("bits", 2000), seed=3, **options)


def centred(item):
    """Code whose data phase lies nearest eye centre."""
    return min(range(128), key=lambda code: abs(item.data_phase(codes_for(code))))


# ----------------------------------------------------------------------------
# Front end and eye centre
# ----------------------------------------------------------------------------

def test_pulse_of_pure_delay():
    time, value = link.pulse(plain(), 0)
    # 0.5 x 2.0 x 0.4 V over one UI, 1.01 ns late
    assert np.interp(1.01e-9 + 60e-12, time, value) == pytest.approx(0.4, rel=1e-2)
    assert np.interp(1.01e-9 - 20e-12, time, value) == pytest.approx(0.0, abs=5e-3)


def test_eye_centre_of_pure_delay():
    # mid-bit after the 12.5 ps half edge and 1.01 ns
    item = quiet()
    assert item.front.open
    assert item.front.centre_s == pytest.approx(1.01e-9 + 12.5e-12 + 50e-12, abs=1.5e-12)


def test_centred_code_decides_every_bit():
    item = quiet()
    code = centred(item)
    assert abs(item.data_phase(codes_for(code))) < 1.6 / 32
    for _ in range(20):
        item.word(codes_for(code))
    assert item.errors == 0 and item.checked == 640


def test_errors_count_the_ones_read_as_zeros():
    item = quiet(offset_v=-0.3)
    code = centred(quiet())
    for _ in range(20):
        item.word(codes_for(code))
        assert item.last["errors"] == item.bit(item.last["meant"]).sum()
    assert item.errors > 200


# ----------------------------------------------------------------------------
# Words in time order and the path delay
# ----------------------------------------------------------------------------

def test_words_in_time_order_after_the_path():
    item = quiet()
    code = centred(item)
    returned = [item.word(codes_for(code)) for _ in range(link.PATH_WORDS)]
    assert returned == [(0, 0)] * link.PATH_WORDS

    sampled = []
    for _ in range(4):
        item.word(codes_for(code))
        sampled.append((item.last["meant"].copy(), item.last["data"].copy()))
    data, _ = item.word(codes_for(code))
    meant, bits = sampled[-link.PATH_WORDS]
    assert np.all(np.diff(meant) == 1)
    assert [(data >> k) & 1 for k in range(32)] == list(bits)
    assert list(bits) == list(item.bit(meant))


@pytest.mark.parametrize("move, expect", [(+6, "late"), (-6, "early")])
def test_edge_sample_sign(move, expect):
    # A late clock samples the edge after the crossing, so the edge bit
    # equals the next data bit.
    item = quiet()
    code = (centred(item) + move) % 128
    late = early = 0
    for _ in range(30):
        item.word(codes_for(code))
        data, edge = item.last["data"], item.last["edge"]
        for k in range(31):
            if data[k] != data[k + 1]:
                late += edge[k] == data[k + 1]
                early += edge[k] == data[k]
    assert (late > 10 * max(early, 1)) if expect == "late" else (early > 10 * max(late, 1))


# ----------------------------------------------------------------------------
# Interpolator table, ppm, drift and offset
# ----------------------------------------------------------------------------

def test_code_step_moves_instant_by_table_step():
    table = 60e-12 + np.arange(128) * 400e-12 / 128
    table[41] += 2.0e-12                # INL at one code
    item = quiet(plain(table))
    item.word(codes_for(40))
    before = item.last["data_s"][-4]
    item.word(codes_for(41))
    after = item.last["data_s"][-4]
    assert after - before - 8 * link.PERIOD == pytest.approx(3.125e-12 + 2.0e-12, abs=1e-16)


def test_code_wrap_moves_one_step_forward():
    item = quiet()
    item.word(codes_for(127))
    before = item.last["data_s"][-4]
    item.word(codes_for(0))
    assert item.last["data_s"][-4] - before - 8 * link.PERIOD == pytest.approx(3.125e-12, abs=1e-16)


@pytest.mark.parametrize("delay, landing", [(1.95e-9, 5), (2.05e-9, 6), (2.3e-9, 6), (2.0e-9, 5)])
def test_code_change_lands_at_the_bank_period(delay, landing):
    char = dict(plain(), code_delay_s=delay)
    item = quiet(char)
    item.word(codes_for(40))
    assert item.last["landed"] is None and not item.last["mixed"]
    item.word(codes_for(40))
    assert item.last["landed"] is None
    reference = item.last["data_s"].copy()

    item.word(codes_for(44))
    moved = (item.last["data_s"] - reference - 8 * link.PERIOD).reshape(8, 4)
    assert item.last["landed"] == landing and item.last["mixed"]
    assert np.allclose(moved[:landing], 0.0, atol=1e-16)
    assert np.allclose(moved[landing:], 4 * 3.125e-12, atol=1e-16)

    item.word(codes_for(44))
    assert item.last["landed"] is None and not item.last["mixed"]


@pytest.mark.parametrize("delay", [0.0, 3.2e-9, 4e-9])
def test_code_delay_outside_the_word_is_refused(delay):
    with pytest.raises((link.LinkError, ValueError)):
        quiet(dict(plain(), code_delay_s=delay))


def test_data_phase_follows_code():
    item = quiet()
    code = centred(item)
    phase = item.data_phase(codes_for(code))
    assert item.data_phase(codes_for(code + 4)) - phase == pytest.approx(0.125, abs=1e-9)
    assert item.data_phase(codes_for(code - 4)) - phase == pytest.approx(-0.125, abs=1e-9)


@pytest.mark.parametrize("ppm", [200.0, -200.0])
def test_ppm_slips_per_word(ppm):
    item = quiet(ppm=ppm)
    item.word(codes_for(10))
    first = item.last["data_s"][0]
    item.word(codes_for(10))
    slip = (item.last["data_s"][0] - first - 32 * UI) / UI
    assert slip == pytest.approx(32 * ppm * 1e-6, rel=1e-6)


def test_drift_ramp_and_step():
    drift = link.Drift(ramp_delay_s=8e-12, ramp_s=64 * UI, step_delay_s=-3e-12, step_s=32 * UI)
    assert drift(np.array([0.0, 32 * UI, 64 * UI, 1e-6])) == pytest.approx(
        [0.0, 4e-12 - 3e-12, 8e-12 - 3e-12, 8e-12 - 3e-12])
    item = quiet(drift=drift)
    still = quiet()
    for _ in range(3):
        item.word(codes_for(10))
        still.word(codes_for(10))
    moved = item.last["data_s"] - still.last["data_s"]
    assert moved[0] == pytest.approx(5e-12, abs=1e-16)


def test_offset_shifts_decisions():
    # The LA input carries +-0.2 V, so an offset beyond 0.2 V of one sign
    # forces that decision everywhere and one below it changes nothing.
    bits = prbs.prbs7(2000)
    for offset, expect in ((-0.3, 0), (0.3, 1)):
        item = quiet(offset_v=offset, bits=bits)
        item.word(codes_for(centred(quiet())))
        assert np.all(item.last["data"] == expect)
    item = quiet(offset_v=-0.1, bits=bits)
    item.word(codes_for(centred(quiet())))
    assert item.last["errors"] == 0 and 0 < item.last["data"].sum() < 32


@pytest.mark.parametrize("rj, dj", [(0.01, 0.0), (0.0, 0.05), (0.01, 0.05)])
def test_jitter_matches(rj, dj):
    item = link.Link(plain(), "long", 0, 2000, seed=11, rj_rms_ui=rj, dj_pp_ui=dj)
    samples = []
    for _ in range(200):
        item.word(codes_for(10))
        samples.append(item.last["jitter_s"])
    jitter = np.concatenate(samples) / UI
    assert np.std(jitter) == pytest.approx(np.hypot(rj, dj / 2), rel=0.03)
    if rj == 0:
        assert np.ptp(jitter) == pytest.approx(dj, abs=1e-12)


def test_same_seed_same_words():
    one = link.Link(plain(), "long", 0, 2000, seed=5)
    two = link.Link(plain(), "long", 0, 2000, seed=5)
    assert [one.word(codes_for(20)) for _ in range(6)] == [two.word(codes_for(20)) for _ in range(6)]


def test_characterisation_by_channel():
    char = plain()
    item = link.Link({"short": char, "long": char}, "short", 0, 200, seed=1)
    assert item.channel == "short"
    with pytest.raises(link.LinkError):
        link.Link({"short": char}, "long", 0, 200, seed=1)


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("codes", [
    {"pi_d0": 1, "pi_e0": 1, "pi_d1": 33},
    {"pi_d0": 128, "pi_e0": 1, "pi_d1": 33, "pi_e1": 33},
    {"pi_d0": -1, "pi_e0": 1, "pi_d1": 33, "pi_e1": 33},
    {"pi_d0": 1.0, "pi_e0": 1, "pi_d1": 33, "pi_e1": 33},
    {"pi_d0": True, "pi_e0": 1, "pi_d1": 33, "pi_e1": 33},
    {"pi_d0": 1, "pi_e0": 1, "pi_d1": 33, "pi_e1": 33, "ctle_code": 9},
    [1, 1, 33, 33],
])
def test_garbled_codes_fail(codes):
    with pytest.raises(link.LinkError):
        quiet().word(codes)


@pytest.mark.parametrize("options", [
    {"bits": [0, 1, 2, 1]}, {"bits": []}, {"bits": 3}, {"ppm": float("nan")},
    {"rj_rms_ui": -0.01}, {"dj_pp_ui": float("inf")}, {"offset_v": float("nan")},
    {"drift": 5e-12}, {"repeat": 5000}, {"ppm": 2e4},
])
def test_garbled_options_fail(options):
    with pytest.raises(link.LinkError):
        quiet(**options)


def test_bad_ctle_code_and_characterisation_fail():
    with pytest.raises(link.LinkError):
        link.Link(plain(), "long", 8, 200, seed=1)
    with pytest.raises(ValueError):
        link.Link({"ctle": {}, "la": {}}, "long", 0, 200, seed=1)


def test_drift_garbled_fails():
    with pytest.raises(link.LinkError):
        link.Drift(ramp_delay_s=float("nan"))
    with pytest.raises(link.LinkError):
        link.Drift(ramp_s=0.0)
    item = quiet(drift=lambda time: np.full(np.shape(time), np.nan))
    with pytest.raises(link.LinkError):
        item.word(codes_for(0))


# ----------------------------------------------------------------------------
# Loop runs, on a stand-in loop
# ----------------------------------------------------------------------------

class StepLoop:
    """A first-order bang-bang loop of the interface: one code a word
    towards the majority vote, locked after 20 words."""

    def __init__(self, registers=None):
        self.c = 0
        self.words = 0
        self.ctle = registers["ctle_table"][registers["channel"]]

    def step(self, data, edge, burst_start=0):
        votes = 0
        for k in range(31):
            before, after, middle = (data >> k) & 1, (data >> (k + 1)) & 1, (edge >> k) & 1
            if before != after:
                votes += 1 if middle == before else -1
        self.c = (self.c + (votes > 0) - (votes < 0)) % 128
        self.words += 1
        out = codes_for(self.c, ctle=self.ctle)
        out.update(c=self.c, f=0, locked=int(self.words > 40), timed_out=0, cal_failed=0, state=0)
        return out


LATENCY_WORDS = 1
START_WORDS   = 0            # stand-in loops take burst_start at once


def test_burst_locks_on_stand_in_loop():
    item = link.Link(plain(), "long", 0, *link.burst_bits()[:1], seed=2, start_phase_ui=0.6,
                     repeat=link.PREAMBLE_BITS)
    result = link.run_burst(item, 0, loop_class=StepLoop, trace=True)
    assert result.locked and result.lock_ui == 40 * 32
    assert result.errors == 0 and result.bits == 32 * 32
    assert abs(result.phase_ui) < 0.1
    assert result.good
    assert [ui for ui, _, _ in result.trace][:3] == [32, 64, 96]


def test_never_locking_loop_fails_the_start():
    class Never(StepLoop):
        def step(self, data, edge, burst_start=0):
            out = super().step(data, edge, burst_start)
            out["locked"] = 0
            return out

    item = link.Link(plain(), "long", 0, 2000, seed=2)
    result = link.run_burst(item, 0, loop_class=Never, run_ui=640)
    assert not result.locked and not result.good
    assert result.lock_ui == 640


def test_frozen_loop_fails_the_judgement():
    # A loop that reports lock at once but never moves keeps its start phase.
    class Frozen(StepLoop):
        def step(self, data, edge, burst_start=0):
            out = codes_for(16)
            out.update(c=16, f=0, ctle_code=0, locked=1, timed_out=0, cal_failed=0, state=0)
            return out

    item = quiet()
    item_phase = item.data_phase(codes_for(16))
    result = link.run_burst(item, 0, loop_class=Frozen)
    assert result.phase_ui == pytest.approx(item_phase, abs=1e-9)
    assert result.good == (abs(item_phase) <= link.PHASE_LIMIT and result.errors == 0)


def test_settle_covers_logic_path_and_bank():
    assert link.settle_words(StepLoop) == 1 + link.PATH_WORDS + link.BANK_WORDS

    class Nameless:
        __module__ = "math"
    with pytest.raises(link.LinkError):
        link.settle_words(Nameless)


# ----------------------------------------------------------------------------
# Bench phase in absolute time
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("phase0", [10e-12, 237e-12])
def test_phase0_places_d0_at_the_bench_phase_plus_its_delays(phase0):
    char = plain()
    item = quiet(char, phase0_s=phase0)
    item.word(codes_for(40))
    expected = phase0 + char["clock_delay_s"][40] + char["sampler_offset_s"]
    assert item.last["data_s"][0] == pytest.approx(expected, abs=1e-16)
    assert item.last["data_s"][4] - item.last["data_s"][0] == pytest.approx(link.PERIOD, abs=1e-16)


@pytest.mark.parametrize("phase0", [float("nan"), True])
def test_phase0_must_be_a_finite_time(phase0):
    with pytest.raises(link.LinkError):
        quiet(phase0_s=phase0)
