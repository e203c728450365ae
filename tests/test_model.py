# ============================================================================
# tests/test_model.py : front-end waveforms, CTLE choice and phase
# ============================================================================
import json
import subprocess

import numpy as np
import pytest

from fanburst import channel, eye, model, prbs, spice
from fanburst.wave import crossings

UI = model.UI
FREQ = np.linspace(10e6, 40e9, 2000)


def delay_response(gain, delay, pole=None):
    s = 2j * np.pi * FREQ
    h = gain * np.exp(-s * delay)
    if pole is not None:
        h = h / (1 + s / (2 * np.pi * pole))
    return {"freq": FREQ, "h": h}


def plain(ctle=None, la_gain=2.0, swing_mvppd=1900.0):
    """A front end of pure delays: 0.5 at 1 ns, then the LA at 10 ps."""
    ctle = ctle or {code: delay_response(0.5, 1e-9) for code in range(8)}
    la = delay_response(la_gain, 10e-12)
    la["swing_mvppd"] = swing_mvppd
    return {"ctle": ctle, "la": la, "sampler_offset_s": 6e-12,
            "clock_delay_s": 60e-12 + np.arange(128) * 400e-12 / 128, "code_delay_s": 2.05e-9}


# ----------------------------------------------------------------------------
# Driver and responses
# ----------------------------------------------------------------------------

def test_driver_levels_and_edges():
    time, value = model.driver([1, 0, 0, 1, 1], step=0.5e-12)

    def at(instant):
        return np.interp(instant, time, value)

    assert at(0.0) == pytest.approx(0.4)
    assert at(UI - 1e-12) == pytest.approx(0.4)
    assert at(UI + 12.5e-12) == pytest.approx(0.0, abs=1e-9)
    assert at(UI + 25e-12) == pytest.approx(-0.4)
    assert at(3 * UI + 5e-12) == pytest.approx(-0.24)
    assert at(time[-1]) == pytest.approx(0.4)


def test_pure_delay_and_gain():
    bits = prbs.prbs7(60)
    wave = model.predict(plain(), 0, bits)

    # Band limits ring at the ramp corners, so compare bit centres and edges
    centres = np.arange(60) * UI + 50e-12
    assert np.interp(centres + 1e-9, wave.time, wave.ctle) == pytest.approx(
        0.5 * np.interp(centres, wave.time, wave.driver), abs=1e-3)
    sent = crossings(wave.time, wave.driver)
    assert crossings(wave.time, wave.ctle) == pytest.approx(sent + 1e-9, abs=0.2e-12)
    assert crossings(wave.time, wave.sampler) == pytest.approx(sent + 1.01e-9, abs=0.2e-12)
    assert np.interp(centres + 1.01e-9, wave.time, wave.sampler) == pytest.approx(
        model.limit(np.interp(centres, wave.time, wave.driver), 1.9), abs=2e-3)


def test_limit_keeps_gain_and_swing():
    small = np.array([-1e-4, 1e-4])
    assert model.limit(small, 0.56) == pytest.approx(small, rel=1e-3)
    assert model.limit(np.array([-5.0, 5.0]), 0.56) == pytest.approx([-0.28, 0.28], rel=1e-6)


def test_limited_sampler_swing():
    wave = model.predict(plain(la_gain=10.0, swing_mvppd=560.0), 0, prbs.prbs7(60))
    assert wave.sampler.max() == pytest.approx(0.28, rel=0.01)
    assert wave.sampler.min() == pytest.approx(-0.28, rel=0.01)


# ----------------------------------------------------------------------------
# Eye, CTLE code and phase
# ----------------------------------------------------------------------------

def test_centre_of_pure_delay():
    # 1 ns + 10 ps of delay, half the 25 ps edge, half a UI
    assert model.centre(plain(), 0) == pytest.approx(1.0725e-9, abs=1.5e-12)


@pytest.mark.parametrize("good", [0, 1])
def test_choose_ctle_takes_the_widest_in_either_order(good):
    ctle = {code: delay_response(0.5, 1e-9, pole=1.5e9) for code in range(8)}
    ctle[good] = delay_response(0.5, 1e-9, pole=15e9)
    code, eyes = model.choose_ctle(plain(ctle))
    assert code == good
    assert eyes[good].width_ui > eyes[1 - good].width_ui + 0.05
    assert set(eyes) == set(range(8))


def test_choose_phase():
    char = plain()
    code, error = model.choose_phase(char, 1.0725e-9, 0.0)
    assert code == 66
    assert error == pytest.approx(-0.25e-12, abs=1e-15)

    later, _ = model.choose_phase(char, 1.0725e-9 + UI, 0.0)
    assert later == 98
    earlier, _ = model.choose_phase(char, 1.0725e-9, 20e-12)
    assert earlier == 66 - 6


def test_long_channel_needs_boost():
    char = model.characterisation(model.synthetic("long"))
    code, eyes = model.choose_ctle(char)
    assert code > 0
    assert eyes[code].width_ui > eyes[0].width_ui + 0.2
    middle = model.centre(char, code)
    assert channel.delay("long") < middle < channel.delay("long") + 400e-12


def test_json_round_trip():
    data = model.synthetic("short")
    text = json.dumps(model.to_json(data))
    bits = prbs.prbs7(40)
    before = model.predict(data, 3, bits)
    after = model.predict(model.characterisation(json.loads(text)), 3, bits)
    assert np.allclose(before.sampler, after.sampler, atol=1e-9)


def test_figures():
    assert model.figures() == {"rj_rms_ui": 0.01, "dj_pp_ui": 0.05}


# ----------------------------------------------------------------------------
# Against ngspice
# ----------------------------------------------------------------------------

LINEAR_FRONT_END = """
.include {channel}
Rsp sp dp 50
Rsn sn dn 50
Cdp dp 0 150f
Cdn dn 0 150f
Xch dp dn padp padn channel_long
Cpp padp 0 150f
Cpn padn 0 150f
Rtp padp vcm 50
Rtn padn vcm 50
Vcm vcm 0 1.75
Ediff x 0 padp padn 1
Rboost x y 300
Cboost x y 0.9p
Rload y 0 100
Cload y 0 20f
"""


def driver_pwl(bits, sign):
    levels = 1.75 + sign * np.where(np.asarray(bits) == 1, 0.2, -0.2)
    points = [(0.0, levels[0])]
    for index in range(1, len(bits)):
        if levels[index] != levels[index - 1]:
            points += [(index * UI, levels[index - 1]), (index * UI + 25e-12, levels[index])]
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def run_deck(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    return np.loadtxt(folder / f"{name}.txt")


def test_model_matches_spice_on_a_linear_front_end(tmp_path):
    """Long channel, pads, termination and a passive boost: the model fed
    with the AC run must reproduce the transient run of the same circuit."""
    bits = np.r_[prbs.preamble(46), prbs.prbs7(127)]
    stop = bits.size * UI + 4e-9
    circuit = LINEAR_FRONT_END.format(channel=channel.spice_path("long"))
    spice.write_spiceinit(tmp_path)

    table = run_deck(tmp_path, "ac", f"""front end ac
Vp sp 0 DC 1.75 AC 0.5
Vn sn 0 DC 1.75 AC 0.5 180
{circuit}
.ac lin 1600 25meg 40g
.control
run
wrdata ac.txt v(y)
.endc
.end
""")
    response = {"freq": table[:, 0], "h": table[:, 1] + 1j * table[:, 2]}

    table = run_deck(tmp_path, "tran", f"""front end transient
Vp sp 0 {driver_pwl(bits, 1)}
Vn sn 0 {driver_pwl(bits, -1)}
{circuit}
.tran 1p {stop:.4e} 0 1p
.control
run
wrdata tran.txt v(y)
.endc
.end
""")
    time, simulated = table[:, 0], table[:, 1]

    char = plain(ctle={code: response for code in range(8)})
    char = model.characterisation(char)
    wave = model.predict(char, 0, bits, tail=4e-9)
    predicted = np.interp(time, wave.time, wave.ctle)
    assert np.abs(predicted - simulated).max() < 0.02 * np.abs(simulated).max()

    starts = model.period_starts(char, 0, bits.size, 30, at_sampler=False)
    expected = eye.measure(time, simulated, starts)
    result = eye.measure(wave.time, wave.ctle, starts)
    assert result.height_mv == pytest.approx(expected.height_mv, rel=0.02)
    assert result.width_ui == pytest.approx(expected.width_ui, rel=0.02)
    assert result.centre_s == pytest.approx(expected.centre_s, abs=1e-12)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_or_garbled_characterisation_fails():
    data = plain()
    for name in ("ctle", "la", "sampler_offset_s", "clock_delay_s"):
        broken = dict(data)
        del broken[name]
        with pytest.raises(ValueError):
            model.characterisation(broken)

    broken = dict(data, clock_delay_s=np.zeros(64))
    with pytest.raises(ValueError):
        model.characterisation(broken)

    broken = dict(data, ctle={code: data["ctle"][code] for code in range(7)})
    with pytest.raises(ValueError):
        model.characterisation(broken)

    nan = dict(data["la"], h=np.where(FREQ > 5e9, np.nan, data["la"]["h"]))
    with pytest.raises(ValueError):
        model.characterisation(dict(data, la=nan))


def test_coarse_or_short_sweep_fails():
    coarse = np.linspace(10e6, 40e9, 200)
    entry = {"freq": coarse, "h": 0.5 * np.exp(-2j * np.pi * coarse * 3e-9)}
    with pytest.raises(ValueError, match="too coarse"):
        model.response(entry, "ctle")
    narrow = {"freq": FREQ[FREQ < 10e9], "h": np.ones(np.count_nonzero(FREQ < 10e9))}
    with pytest.raises(ValueError):
        model.response(narrow, "la")


def test_bad_bits_fail():
    with pytest.raises(ValueError):
        model.predict(plain(), 0, [0, 1, 2])
    with pytest.raises(ValueError):
        model.predict(plain(), 0, [])
    with pytest.raises(ValueError):
        model.predict(plain(), 9, [0, 1])
