# ============================================================================
# tests/test_characterise.py : characterisation sources and loads
# ============================================================================
import re

import numpy as np
import pytest

from fanburst import characterise, wave
from fanburst.characterise import CLOCK_EDGE, CLOCK_HIGH, CLOCK_LOW, PERIOD, WIRE


def source_value(line, time):
    """Value of a B source line 'Bname plus minus V = expression' at time."""
    expression = line.split(" V = ", 1)[1]
    namespace = {"tanh": np.tanh, "sin": np.sin, "time": time}
    return eval(expression, {"__builtins__": {}}, namespace)


def clock_pair(delay):
    lines = characterise.sampler_clock("ck", delay)
    time = np.arange(0.0, 3 * PERIOD, 0.01e-12)
    return time, source_value(lines[0], time), source_value(lines[1], time), lines


# ----------------------------------------------------------------------------
# Sampler clock
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [0.0, 75e-12])
def test_clock_crosses_as_the_ramp_did(delay):
    time, plus, minus, _ = clock_pair(delay)
    rising = wave.crossings(time, plus - minus, 0.0, +1)
    falling = wave.crossings(time, plus - minus, 0.0, -1)
    expected = delay + CLOCK_EDGE / 2 + PERIOD * np.arange(3)
    assert rising[:3] == pytest.approx(expected, abs=0.05e-12)
    assert falling[0] == pytest.approx(delay + CLOCK_EDGE / 2 + PERIOD / 2, abs=0.05e-12)


def test_clock_levels_and_edge():
    time, plus, minus, _ = clock_pair(0.0)
    assert plus.max() == pytest.approx(CLOCK_HIGH, abs=1e-9)
    assert plus.min() == pytest.approx(CLOCK_LOW, abs=1e-9)
    assert minus.max() == pytest.approx(CLOCK_HIGH, abs=1e-9)

    # 10-90 of the single-ended rising edge equals that of a linear ramp
    swing = CLOCK_HIGH - CLOCK_LOW
    window = time < PERIOD / 4
    low = wave.crossings(time[window], plus[window], CLOCK_LOW + 0.1 * swing, +1)[0]
    high = wave.crossings(time[window], plus[window], CLOCK_LOW + 0.9 * swing, +1)[0]
    assert high - low == pytest.approx(0.8 * CLOCK_EDGE, abs=0.05e-12)


def test_clock_sides_and_nets():
    _, _, _, lines = clock_pair(0.0)
    assert re.match(r"^Bckp ckp_s vcc V = ", lines[0])
    assert re.match(r"^Bckn ckn_s vcc V = ", lines[1])
    assert lines[2:] == ["Rckp ckp_s ckp 50", "Rckn ckn_s ckn 50"]


# ----------------------------------------------------------------------------
# Code pins
# ----------------------------------------------------------------------------

def pin_value(line, time, vdd=1.2):
    expression = line.split(" V = ", 1)[1].replace("{vdd}", repr(vdd)).replace("pwl(time, ", "pwl(")

    # ngspice's pwl() carries the end segments' slopes on beyond the corners
    def pwl(*pairs):
        corners, levels = np.array(pairs[0::2]), np.array(pairs[1::2])
        value = np.interp(time, corners, levels)
        slope = (levels[-1] - levels[-2]) / (corners[-1] - corners[-2])
        return np.where(time > corners[-1], levels[-1] + slope * (time - corners[-1]), value)

    return eval(expression, {"__builtins__": {}}, {"pwl": pwl})


def test_code_pin_ramps_at_each_change():
    changes = [2e-9, 3.6e-9, 5.2e-9, 6.8e-9]
    lines = characterise.code_pin("pia_w0", [0, 1, 1, 0], changes)
    assert lines[0].startswith("Bpia_w0 pia_w0_s 0 V = ")
    assert lines[1] == "Rpia_w0 pia_w0_s pia_w0 100"
    times = np.array([0.0, 3.6e-9, 3.6e-9 + CLOCK_EDGE / 2, 3.6e-9 + CLOCK_EDGE, 5.2e-9,
                      6.8e-9 + CLOCK_EDGE, 9e-9, 20e-9])
    assert pin_value(lines[0], times) == pytest.approx([0, 0, 0.6, 1.2, 1.2, 0, 0, 0], abs=1e-9)


def test_code_pin_held_is_a_level():
    lines = characterise.code_pin("pib_s1", [1, 1, 1], [2e-9, 3.6e-9, 5.2e-9])
    assert lines == ["Vpib_s1 pib_s1_s 0 {vdd*1}", "Rpib_s1 pib_s1_s pib_s1 100"]


# ----------------------------------------------------------------------------
# Interpolator load and bias outputs
# ----------------------------------------------------------------------------

def test_interpolator_load_is_the_dummy_divider_on_its_own_reference():
    lines = characterise.interpolator_load("pia", "Xpia ck0p ck0n ck90p ck90n piap pian s0 s1 w0 w1 w2 w3 w4",
                                           "ib7")
    assert lines[0].endswith(" piap pian s0 s1 w0 w1 w2 w3 w4 ib7 vcc vdd 0 pi")
    assert "Xpia_div pian piap piap pian ib7 vcc 0 divider_in" in lines
    caps = [line for line in lines if "cparasitic" in line]
    assert len(caps) == 2 and all(f"c={WIRE['pi_out']:.4g}" in line for line in caps)


def test_bias_ends_every_spare_output_in_a_diode():
    bias = characterise.Bias()
    taken = [bias.take() for _ in range(5)]
    lines = bias.lines(ramped=False)
    cell = next(line for line in lines if line.startswith("Xbias "))
    assert cell.split()[3:-3] == [f"ib{index}" for index in range(44)]
    spare = [line for line in lines if line.startswith("Xb_")]
    assert len(spare) == 39 and not any(f"Xb_{net} " in " ".join(spare) for net in taken)
    assert not [line for line in lines if line.startswith("R")]
    for _ in range(39):
        bias.take()
    with pytest.raises(characterise.LaneError):
        bias.take()


# ----------------------------------------------------------------------------
# Retiming bank delay
# ----------------------------------------------------------------------------

BANK_WORD = characterise.BANK_WORD


def bank_waves(rise=420e-12, fall=380e-12, late=None, glitch=None, step=2e-12):
    """Word clock falling at the nominal edges and one pin a line a level
    sequence, each move a 40 ps ramp centred its delay after the fall."""
    falls = characterise.BANK_FIRST + BANK_WORD * np.arange(len(characterise.BANK_CODES))
    time = np.arange(0.0, falls[-1] + BANK_WORD / 2, step)
    phase = ((time - falls[0]) % BANK_WORD) / BANK_WORD
    clock = np.where((phase > 0.0) & (phase < 0.5), 0.0, 1.2)
    levels = {pin: [characterise.interpolator.switches(code).bits[pin] for code in characterise.BANK_CODES]
              for pin in characterise.BANK_PINS}
    pins = {}
    for pin, sequence in levels.items():
        value = np.full(time.size, 1.2 * sequence[0])
        for index in range(1, len(sequence)):
            if sequence[index] == sequence[index - 1]:
                continue
            delay = rise if sequence[index] else fall
            if pin == late:
                delay += 100e-12
            centre = falls[index] + delay
            ramp = np.clip((time - centre) / 40e-12 + 0.5, 0.0, 1.0)
            moved = 1.2 * (sequence[index - 1] + (sequence[index] - sequence[index - 1]) * ramp)
            value = np.where(time > centre - 20e-12, moved, value)
        if pin == glitch:
            middle = (time > falls[2] + BANK_WORD / 2) & (time < falls[2] + BANK_WORD / 2 + 100e-12)
            value[middle] = 1.2 * (1 - sequence[2])
        pins[pin] = value
    return time, clock, pins, levels, falls


def test_bank_codes_move_every_pin_both_ways():
    for pin in characterise.BANK_PINS:
        sequence = [characterise.interpolator.switches(code).bits[pin] for code in characterise.BANK_CODES]
        steps = np.diff(sequence)
        assert (steps > 0).sum() >= 2 and (steps < 0).sum() >= 2


def test_pin_delays_known_answer():
    time, clock, pins, levels, falls = bank_waves()
    rising, falling = characterise.pin_delays(time, clock, pins, levels, 0.6, falls)
    assert rising == pytest.approx(420e-12, abs=2e-12)
    assert falling == pytest.approx(380e-12, abs=2e-12)


def test_pin_delays_take_the_latest_pin():
    time, clock, pins, levels, falls = bank_waves(late="w3")
    rising, falling = characterise.pin_delays(time, clock, pins, levels, 0.6, falls)
    assert rising == pytest.approx(520e-12, abs=2e-12)
    assert falling == pytest.approx(480e-12, abs=2e-12)


def test_pin_delays_refuse_a_pin_that_does_not_move():
    time, clock, pins, levels, falls = bank_waves()
    pins["s1"] = np.zeros(time.size)
    with pytest.raises(characterise.LaneError):
        characterise.pin_delays(time, clock, pins, levels, 0.6, falls)


def test_pin_delays_refuse_a_move_outside_the_changes():
    time, clock, pins, levels, falls = bank_waves(glitch="w0")
    with pytest.raises(characterise.LaneError):
        characterise.pin_delays(time, clock, pins, levels, 0.6, falls)


def test_pin_delays_refuse_a_missing_clock_edge():
    time, clock, pins, levels, falls = bank_waves()
    clock = np.where(time > falls[3] - BANK_WORD / 4, 1.2, clock)
    with pytest.raises(characterise.LaneError):
        characterise.pin_delays(time, clock, pins, levels, 0.6, falls)


def test_word_clock_starts_high_and_falls_where_asked():
    first = characterise.BANK_FIRST
    lines = characterise.word_clock_source(first)
    expression = lines[0].split(" V = ", 1)[1].replace("{vdd}", "1.2")
    time = np.arange(0.0, 8e-9, 0.1e-12)
    value = eval(expression, {"__builtins__": {}}, {"tanh": np.tanh, "sin": np.sin, "time": time})
    falls = wave.crossings(time, value, 0.6, -1)
    assert falls[:2] == pytest.approx([first, first + BANK_WORD], abs=0.05e-12)
    assert value[0] == pytest.approx(1.2, abs=1e-6)
    assert lines[1] == f"Rwck wck_s wck {characterise.BANK_SOURCE}"


def test_bank_delay_deck_drives_the_interpolator_pins(tmp_path, monkeypatch):
    time, clock, pins, _, _ = bank_waves(rise=450e-12, fall=430e-12)
    columns = [clock, *(pins[pin] for pin in characterise.BANK_PINS)]
    np.savetxt(tmp_path / "bank.dat", np.column_stack([column for value in columns for column in (time, value)]))
    decks = []

    def simulate(name, body, includes=()):
        decks.append(body)
        return tmp_path, ""

    monkeypatch.setattr(characterise, "simulate", simulate)
    monkeypatch.setattr(characterise.spice, "corner", lambda: {"vdd": 1.2, "vcc": 2.5})
    rising, falling = characterise.bank_delay()
    assert rising == pytest.approx(450e-12, abs=2e-12)
    assert falling == pytest.approx(430e-12, abs=2e-12)

    lines = decks[0].splitlines()
    pins = " ".join(characterise.BANK_PINS)
    bank = next(line for line in lines if line.startswith("Xret "))
    assert bank == f"Xret {' '.join('d' + pin for pin in characterise.BANK_PINS)} wck {pins} vdd 0 pi_ret"
    interpolator = next(line for line in lines if line.startswith("Xpi "))
    assert f" {pins} " in interpolator and interpolator.endswith(" vcc vdd 0 pi")
    assert "wrdata bank.dat v(wck) " + " ".join(f"v({pin})" for pin in characterise.BANK_PINS) in decks[0]
