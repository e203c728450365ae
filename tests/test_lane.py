# ============================================================================
# tests/test_lane.py : lane run length, stream map, alignment and power
# ============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from fanburst import characterise, lane, prbs

CELLS = Path(__file__).resolve().parents[1] / "cells"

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


def carried_bits(sampler, output, base, count):
    """Sent bits that demux output p of sampler s carries, in time order,
    with word bit 0 of the first word at sent bit base."""
    return np.array([base + 32 * word + lane.stream_bit(sampler, output, position)
                     for word in range(count) for position in range(4)])


def stream_words(sent, sampler, output, base, count):
    """Deser words as the map says they hold sent bits."""
    return sent[carried_bits(sampler, output, base, count)].reshape(count, 4)


SENT = np.r_[prbs.preamble(46), prbs.prbs7(214)]


def test_stream_errors_clean_stream():
    carried = carried_bits(2, 0, 16, 7)
    words = stream_words(SENT, 2, 0, 16, 7)
    errors, bits, lag = lane.stream_errors(SENT, carried, words, 30, 143)
    assert (errors, lag) == (0, 0)
    # bits 2 + 8k from 30 to 172, starting at 16 + 2 = 18: 34, 42, ..., 170
    assert bits == 18


def test_stream_errors_finds_the_latency():
    carried = carried_bits(2, 0, 16, 7)
    words = stream_words(SENT, 2, 0, 24, 5)
    errors, bits, lag = lane.stream_errors(SENT, carried, words, 30, 143)
    assert (errors, lag) == (0, 1)


def test_stream_errors_catch_a_wrong_sampler():
    carried = carried_bits(2, 0, 16, 7)
    for sampler in (0, 1, 3):
        words = stream_words(SENT, sampler, 0, 16, 7)
        assert lane.stream_errors(SENT, carried, words, 30, 143)[0] > 0


def test_stream_errors_catch_a_wrong_output():
    carried = carried_bits(2, 0, 16, 7)
    words = stream_words(SENT, 2, 1, 16, 7)
    assert lane.stream_errors(SENT, carried, words, 30, 143)[0] > 0


def test_stream_errors_catch_a_slip():
    carried = carried_bits(2, 0, 16, 7)
    for base in (15, 17):
        words = stream_words(SENT, 2, 0, base, 7)
        assert lane.stream_errors(SENT, carried, words, 30, 143)[0] > 0


def test_stream_errors_catch_reversed_positions():
    carried = carried_bits(2, 0, 16, 7)
    words = stream_words(SENT, 2, 0, 16, 7)
    assert lane.stream_errors(SENT, carried, words[:, ::-1], 30, 143)[0] > 0


def test_stream_errors_counts_one_flip():
    carried = carried_bits(2, 0, 16, 7)
    words = stream_words(SENT, 2, 0, 16, 7)
    words[3, 2] ^= 1
    assert lane.stream_errors(SENT, carried, words, 30, 143) == (1, 18, 0)


@pytest.mark.parametrize("words", [np.zeros((3, 3), int), np.zeros((0, 4), int), np.full((3, 4), 2)])
def test_stream_errors_refuse_garbled_words(words):
    with pytest.raises(lane.LaneError):
        lane.stream_errors(SENT, carried_bits(2, 0, 16, 7), words, 30, 143)


@pytest.mark.parametrize("carried", [np.array([], int), np.array([1.5, 2.5]), np.array([-4, 4]),
                                     np.array([300, 308])])
def test_stream_errors_refuse_garbled_bits(carried):
    with pytest.raises(lane.LaneError):
        lane.stream_errors(SENT, carried, stream_words(SENT, 2, 0, 16, 3), 30, 143)


def demux_clock(phase, stop=8e-9):
    """Differential demux clock of 800 ps, rising at phase + k 800 ps."""
    time = np.linspace(0, stop, 80001)
    return time, np.sin(2 * np.pi * (time - phase) / 800e-12)


def test_demux_outputs_follow_the_clock():
    # the clock falls at 1.0 ns + k 800 ps, 250 ps after the decisions at 0.75 ns, 1.55 ns, ...
    time, clock = demux_clock(0.6e-9)
    instants = 0.35e-9 + 400e-12 * np.arange(12)
    outputs = lane.demux_outputs(instants, clock, time)
    assert outputs[:4].tolist() == [1, 0, 1, 0]
    # the other divider state swaps them
    time, clock = demux_clock(0.2e-9)
    assert lane.demux_outputs(instants, clock, time)[:4].tolist() == [0, 1, 0, 1]


def test_demux_outputs_refuse_a_stopped_clock():
    time = np.linspace(0, 8e-9, 8001)
    with pytest.raises(lane.LaneError):
        lane.demux_outputs(0.35e-9 + 400e-12 * np.arange(4), np.ones_like(time), time)
    with pytest.raises(lane.LaneError):
        lane.demux_outputs(np.array([]), np.sin(time / 1e-10), time)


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


def sampler_output(level):
    """A sampler output that settles to +-level 60 ps after each clock
    rise at k 400 ps and holds, alternating sign."""
    time = np.linspace(0, 2.4e-9, 24001)
    since = time % 400e-12
    sign = np.where((time // 400e-12) % 2 == 0, 1.0, -1.0)
    return time, sign * level * np.clip(since / 60e-12, 0.0, 1.0)


def test_swing_fractions_known_answer():
    time, output = sampler_output(0.2)
    edges = np.arange(1, 5) * 400e-12
    fractions = lane.swing_fractions(time, output, edges, 250e-12)
    assert np.allclose(fractions, 0.2 / lane.SAMPLER_SWING, rtol=1e-6)
    assert lane.SAMPLER_SWING == pytest.approx(0.265)
    # read 30 ps after the edge the output is half way there
    early = lane.swing_fractions(time, output, edges, 30e-12, nominal=0.2)
    assert np.allclose(early, 0.5, rtol=1e-3)


def test_a_collapsed_swing_reads_below_half_yet_decides_right():
    time, output = sampler_output(0.1)
    edges = np.arange(1, 5) * 400e-12
    fractions = lane.swing_fractions(time, output, edges, 250e-12)
    assert np.all(fractions < 0.5)
    _, bits = lane.decisions(time, np.sin(2 * np.pi * time / 400e-12), output, 250e-12)
    assert list(bits[1:5]) == [0, 1, 0, 1]


def test_smallest_swing_in_both_orders():
    assert lane.smallest_swing({"d0": [0.9, 0.8], "e2": [0.95, 0.45]}) == ("e2", pytest.approx(0.45))
    assert lane.smallest_swing({"d0": [0.9, 0.45], "e2": [0.95, 0.8]}) == ("d0", pytest.approx(0.45))


@pytest.mark.parametrize("fractions", [{}, {"d0": []}, {"d0": [0.9, float("nan")]}])
def test_smallest_swing_refuses_a_missing_sampler(fractions):
    with pytest.raises(lane.LaneError):
        lane.smallest_swing(fractions)


@pytest.mark.parametrize("instants, nominal", [([], None), ([2.3e-9], None), ([float("nan")], None),
                                               ([400e-12], 0.0), ([400e-12], float("nan"))])
def test_swing_fractions_refuse_garbled_input(instants, nominal):
    time, output = sampler_output(0.2)
    with pytest.raises(lane.LaneError):
        lane.swing_fractions(time, output, instants, 250e-12, nominal)


def test_swing_fractions_refuse_a_garbled_waveform():
    time, output = sampler_output(0.2)
    output[100] = float("nan")
    with pytest.raises(lane.LaneError):
        lane.swing_fractions(time, output, [400e-12], 250e-12)


def word_outputs(delay, values):
    """Word clock rising at 1.6 ns + k 3.2 ns, and four outputs that change
    delay after each rise."""
    time = np.linspace(0, 17.6e-9, 176001)
    word_clock = np.where((time % lane.WORD) < lane.WORD / 2, 0.0, 1.2)
    outputs = []
    for column in values:
        index = np.clip(((time - lane.WORD / 2 - delay) // lane.WORD).astype(int), 0, len(column) - 1)
        outputs.append(1.2 * np.array(column)[index])
    return time, word_clock, outputs


VALUES = [[1, 0, 1, 1, 0], [0, 0, 1, 0, 1], [1, 1, 0, 0, 1], [0, 1, 1, 1, 0]]


@pytest.mark.parametrize("delay, setup, hold", [(1.0e-9, 2.2e-9, 1.0e-9), (2.5e-9, 0.7e-9, 2.5e-9)])
def test_read_words_at_the_rising_edge(delay, setup, hold):
    time, word_clock, outputs = word_outputs(delay, VALUES)
    edges, words, found_setup, found_hold = lane.read_words(time, outputs, word_clock, 1.2)
    assert np.allclose(edges[:2], [1.6e-9, 4.8e-9], atol=5e-12)
    # the edge at 4.8 ns reads the word that changed after the one at 1.6 ns
    assert words[1].tolist() == [column[0] for column in VALUES]
    assert words[2].tolist() == [column[1] for column in VALUES]
    assert found_setup == pytest.approx(setup, abs=5e-12)
    assert found_hold == pytest.approx(hold, abs=5e-12)


def test_read_words_needs_a_word_clock():
    time = np.linspace(0, 4e-9, 4001)
    with pytest.raises(lane.LaneError):
        lane.read_words(time, [np.zeros_like(time)] * 4, np.zeros_like(time), 1.2)


def test_margins_known_answer_and_order():
    edges = np.array([1.0, 2.0, 3.0])
    assert lane.margins(edges, [0.7, 1.4, 2.6, 3.1]) == pytest.approx((0.3, 0.1))
    assert lane.margins(edges, [0.9, 1.7, 2.8, 3.6]) == pytest.approx((0.1, 0.6))


@pytest.mark.parametrize("changes", [[], [float("nan"), 1.5], [5.0, 6.0]])
def test_margins_refuse_garbled_input(changes):
    with pytest.raises(lane.LaneError):
        lane.margins([1.0, 2.0, 3.0], changes)


# ----------------------------------------------------------------------------
# Lane deck
# ----------------------------------------------------------------------------

LOADS = {"c2c_input": 2e-15}

CELL = """\
.subckt deser d ck wck q0 q1 q2 q3 vdd vss
XRck     ck      cki     vss     rppd w=0.5u l=12u
XMck1n   ckx     cki     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh0an  sh0a    ckb     d       vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsh1an  sh1a    ckb     s0      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMwaan   waa     ckb     wck     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends deser
"""

GROUPS = (("XRck", "XMck"), ("XMsh0a",), ("XMwaa",))
BUFFERED = CELL.replace("XRck     ck      cki     vss     rppd w=0.5u l=12u",
                        "XMck0n   cki     ck      vss     vss  sg13_lv_nmos w=0.7u l=0.13u ng=1")
STAGE = lane.input_stage(BUFFERED, "deser", "deser_in_idle", GROUPS, ("d", "ck", "wck"), lane.DESER_IDLE)


def code_of(text, name):
    levels = {}
    for line in text.splitlines():
        if line.startswith(f"V{name}_"):
            pin = line.split()[1].split("_")[-1]
            levels[pin] = int(line.split("{vdd*")[1].rstrip("}"))
    weight = sum(levels[f"w{bit}"] << bit for bit in range(5))
    quadrant = 2 * levels["s1"] + levels["s0"]
    return 32 * quadrant + (weight if quadrant % 2 == 0 else 31 - weight)


def test_pi_codes_known_values():
    assert lane.pi_codes(70, 3) == {"pi_d0": 73, "pi_e0": 70, "pi_d1": 105, "pi_e1": 102}
    assert lane.pi_codes(120)["pi_d1"] == 24


def test_lane_deck_codes_and_counts():
    deck = lane.lane(prbs.prbs7(40), 5, lane.pi_codes(70, 3), LOADS, STAGE)
    text = deck.text()
    assert code_of(text, "pi_d0") == 73
    assert code_of(text, "pi_e0") == 70
    assert code_of(text, "pi_d1") == 105
    assert code_of(text, "pi_e1") == 102
    assert deck.counts() == LANE_COUNTS
    assert deck.bias_used == 44
    assert "Vctle_c0 ctle_c0 0 {vdd*1}" in text and "Vctle_c1 ctle_c1 0 {vdd*0}" in text


def test_lane_deck_counts_the_idle_deser_stand_ins():
    deck = lane.lane(prbs.prbs7(40), 5, lane.pi_codes(70), LOADS, STAGE)
    assert deck.copies["din_idle"] == 15
    assert "Xdin_idle 0 bitclk wordclk din_q0 din_q1 din_q2 din_q3 vdd_din_idle 0 deser_in_idle" in deck.text()
    assert "stream_a" not in deck.text()


def test_lane_deck_ends_every_other_sampler_in_a_demux_input_stage():
    lines = lane.lane(prbs.prbs7(40), 5, lane.pi_codes(70), LOADS, STAGE).text().splitlines()
    for name in lane.SAMPLERS:
        users = [line.split()[0] for line in lines if line.startswith("X") and f" {name}_qp {name}_qn " in line]
        assert users == [f"X{name}", f"Xdm_{name}" if name == "d2" else f"Xdmi_{name}"]
        if name != "d2":
            assert next(line for line in lines if line.startswith(f"Xdmi_{name} ")).endswith(" demux_in")
    converters = [line for line in lines if line.startswith("Xc2c_")]
    assert [line.split()[0] for line in converters] == ["Xc2c_d2", "Xc2c_clock"]
    assert converters[0].startswith("Xc2c_d2 d2_m0p d2_m0n stream ")


def test_lane_deck_keeps_eight_demux_clock_loads_on_the_divider():
    lines = lane.lane(prbs.prbs7(40), 5, lane.pi_codes(70), LOADS, STAGE).text().splitlines()
    for group, members in (("div_obp div_obn", ("d0", "e0", "d1", "e1")),
                           ("div_ocp div_ocn", ("d2", "e2", "d3", "e3"))):
        loads = sorted(line.split()[0] for line in lines if line.startswith("X") and f" {group} " in line
                       and not line.startswith("Xdivider "))
        expected = sorted("Xdm_d2" if name == "d2" else f"Xdmc_{name}" for name in members)
        assert loads == expected
    for line in lines:
        if line.startswith("Xdmc_"):
            assert line.endswith(" demux_clock_in")
    assert "Xwclk bitclk wordclk " in "\n".join(lines)
    assert "Xdeser stream bitclk wordclk q0 q1 q2 q3 " in "\n".join(lines)


def test_lane_deck_puts_every_cml_cell_on_one_vcc():
    deck = lane.lane(prbs.prbs7(40), 5, lane.pi_codes(70), LOADS, STAGE)
    rails = {line.split()[0]: line.split()[1] for line in deck.text().splitlines()
             if line.startswith("Vi_") and "_vcc " in line}
    assert rails.pop("Vi_bias_vcc") == "vccb"
    assert set(rails.values()) == {"vcc"}
    assert "Vcc vcc 0 PWL(0 {vcc*0.6} 5e-10 {vcc})" in deck.text()


def pwl_volts(source, vcc, times):
    def number(token):
        token = token.strip("{}")
        return vcc * float(token[4:] or 1) if token.startswith("vcc") else float(token)
    points = [number(token) for token in source.split("PWL(")[1].rstrip(")").split()]
    return np.interp(times, points[0::2], points[1::2])


def test_bias_supply_stands_at_full_vcc_through_the_ramp():
    lines = {line.split()[0]: line for line in lane.supplies()}
    assert lines["Vramp_vccb"].split()[1:3] == ["vccb", "vcc"]
    assert lines["Vcc"].split()[1:3] == ["vcc", "0"]
    times = np.linspace(0, 2 * lane.RAMP, 9)
    vcc = pwl_volts(lines["Vcc"], 2.5, times)
    assert vcc[0] == pytest.approx(1.5) and vcc[-1] == pytest.approx(2.5)
    assert vcc + pwl_volts(lines["Vramp_vccb"], 2.5, times) == pytest.approx(np.full(9, 2.5))
    steady = {line.split()[0]: line.split()[1:] for line in lane.supplies(ramped=False)}
    assert steady["Vramp_vccb"] == ["vccb", "vcc", "0"]


def test_lane_deck_refuses_missing_pieces():
    loads = dict(LOADS)
    del loads["c2c_input"]
    with pytest.raises(lane.LaneError):
        lane.lane(prbs.prbs7(40), 5, lane.pi_codes(70), loads, STAGE)
    codes = lane.pi_codes(70)
    del codes["pi_e1"]
    with pytest.raises(lane.LaneError):
        lane.lane(prbs.prbs7(40), 5, codes, LOADS, STAGE)
    with pytest.raises(lane.LaneError):
        lane.lane(prbs.prbs7(40), 5, dict(lane.pi_codes(70), pi_d0=128), LOADS, STAGE)
    with pytest.raises(lane.LaneError):
        lane.lane(prbs.prbs7(40), 5, lane.pi_codes(70), LOADS, "")


def bias_users(text):
    """Instances on each bias output net, the bias cell left out."""
    users = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and tokens[0] != "Xbias":
            for token in tokens[1:]:
                if re.fullmatch(r"ib\d+", token):
                    users.setdefault(token, set()).add(tokens[0])
    return users


def test_lane_deck_serves_every_tail_of_the_slice_once():
    deck = lane.lane(prbs.prbs7(40), 5, lane.pi_codes(70), LOADS, STAGE)
    text = deck.text()
    assert lane.BIAS_OUTPUTS == 44
    bias = next(line for line in text.splitlines() if line.startswith("Xbias "))
    assert bias.split()[3:3 + 44] == [f"ib{index}" for index in range(44)]
    users = bias_users(text)
    assert sorted(users, key=lambda net: int(net[2:])) == [f"ib{index}" for index in range(44)]

    # one tail a net, the dummy divider inputs only on their interpolator's
    # net and each demux clock stage on its demux input stage's
    for net, names in users.items():
        dummies = {name for name in names if name.endswith("_div") or name.startswith("Xdmc_")}
        assert len(names - dummies) == 1, (net, names)
        assert all(name[:-len("_div")] in names for name in dummies if name.endswith("_div"))
        assert all(name.replace("Xdmc_", "Xdmi_") in names for name in dummies if name.startswith("Xdmc_"))
    stand_ins = [line for line in text.splitlines() if line.startswith("Xb_")]
    assert len(stand_ins) == 15
    assert all(line.endswith(lane.BIAS_INPUTS["c2c"]) for line in stand_ins)
    assert "10k" not in text and not re.search(r"^R\w* ib\d+ ", text, re.M)


def test_lane_deck_loads_every_interpolator_with_divider_inputs():
    text = lane.lane(prbs.prbs7(40), 5, lane.pi_codes(70), LOADS, STAGE).text()
    lines = text.splitlines()
    for name, *_, divides in lane.PI_TABLE:
        pi = next(line for line in lines if line.startswith(f"X{name} "))
        reference = pi.split()[-5]
        clocks = [line for line in lines if " divider" in line and f" {name}n {name}p {name}p {name}n " in line]
        assert len(clocks) == 1
        assert clocks[0].split()[-1] == ("divider" if divides else "divider_in")
        if not divides:
            assert clocks[0].split()[5] == reference
        # the wiring is the only capacitor on the outputs
        caps = [line for line in lines if "cparasitic" in line and
                (f" {name}p " in line or f" {name}n " in line)]
        assert len(caps) == 2 and all(f"c={lane.WIRE['pi_out']:.4g}" in line for line in caps)


def test_lane_deck_refuses_more_tails_than_the_slice():
    deck = lane.Deck()
    for index in range(18):
        deck.cell(f"c2c_{index}", "c2c", f"a{index} b{index} o{index}", vdd=True)
    with pytest.raises(lane.LaneError):
        deck.end_bias()


def diode_of(cell):
    """The device between ibias and itself, as model and sizes."""
    for line in (CELLS / f"{cell}.sp").read_text().splitlines():
        tokens = line.split("$")[0].split()
        if len(tokens) > 5 and tokens[0].startswith("X") and tokens[1:3] == ["ibias", "ibias"]:
            return " ".join(tokens[5:])
    raise AssertionError(f"{cell} has no ibias diode")


@pytest.mark.parametrize("cell", lane.TAIL_CELLS)
def test_bias_stand_ins_are_the_cells_own_diodes(cell):
    assert lane.BIAS_INPUTS[cell] == diode_of(cell)


def devices(cell):
    found = {}
    for line in (CELLS / f"{cell}.sp").read_text().splitlines():
        tokens = line.split("$")[0].split()
        if tokens and tokens[0].startswith("X"):
            found[tokens[0]] = tokens[1:]
    return found


def test_demux_clock_inputs_follow_the_demux():
    demux, stage = devices("demux"), devices("demux_clock_in")

    # clock pairs and clock pin wiring are the demux's own lines
    for latch in "12345":
        for side in "ef":
            assert stage[f"XQ{latch}{side}"] == demux[f"XQ{latch}{side}"]
        assert stage[f"XM{latch}"] == demux[f"XM{latch}"]
    for wire in ("Xwcp", "Xwcn"):
        assert stage[wire] == demux[wire]

    # each collector held from vcc, and no diode of its own on ibias
    collectors = {demux[f"XQ{latch}{side}"][0] for latch in "12345" for side in "ef"}
    held = {tokens[2] for name, tokens in stage.items() if name.startswith("XH") and tokens[:2] == ["vcc", "vcc"]}
    assert held == collectors and len(collectors) == 10
    assert not any(tokens[:2] == ["ibias", "ibias"] for tokens in stage.values())


def test_demux_input_stage_follows_the_demux():
    demux, stage = devices("demux"), devices("demux_in")
    for latch in "13":
        for side in "ab":
            assert stage[f"XQ{latch}{side}"] == demux[f"XQ{latch}{side}"]
        assert stage[f"XM{latch}"] == demux[f"XM{latch}"]
    assert stage["XMb"] == demux["XMb"]


def test_dummy_divider_inputs_follow_the_divider():
    divider, dummy = devices("divider"), devices("divider_in")

    # level shift and clock pin wiring are the divider's own lines
    clock_pins = [name for name in divider if re.fullmatch(r"X(Rs|Cs|Rp)[ab][pn]|Xwk?[ab][pn]", name)]
    assert len(clock_pins) == 20
    assert all(dummy[name] == divider[name] for name in clock_pins)
    for latch in "1234":
        for side in "ef":
            assert dummy[f"XQ{latch}{side}"] == divider[f"XQ{latch}{side}"]
        tail = divider[f"XM{latch}"]
        assert dummy[f"XM{latch}"] == [tail[0], "gate", *tail[2:]]
    assert dummy["XRf"][:2] == ["ibias", "gate"]


def size(tokens, key):
    value = next(token for token in tokens if token.startswith(f"{key}="))[len(key) + 1:]
    return float(value.rstrip("u")) * 1e-6


def test_dummy_divider_gate_filter_settles_within_a_nanosecond():
    dummy = devices("divider_in")
    resistor, capacitor = dummy["XRf"], dummy["XCf"]
    assert resistor[:2] == ["ibias", "gate"] and capacitor[:2] == ["gate", "vss"]

    # rppd at 260 ohm/sq, cap_cmim near 1.5 fF/um2, and the tail gates
    ohms = 260.0 * size(resistor, "l") / size(resistor, "w")
    farads = 1.5e-3 * size(capacitor, "w") * size(capacitor, "l")
    gates = sum(size(tokens, "w") * size(tokens, "l") for name, tokens in dummy.items()
                if re.fullmatch(r"XM\d", name) and tokens[1] == "gate")
    farads += 8e-3 * gates
    assert 1e3 < ohms < 3e3
    assert ohms * farads < 1e-9


def test_input_stage_keeps_the_named_devices():
    lines = lane.input_stage(CELL, "deser", "deser_in", GROUPS).splitlines()
    assert lines[0] == ".subckt deser_in d ck wck q0 q1 q2 q3 vdd vss"
    assert [line.split()[0] for line in lines[1:-1]] == ["XRck", "XMck1n", "XMsh0an", "XMwaan"]
    assert lines[-1] == ".ends deser_in"
    whole = lane.input_stage(CELL, "deser", "deser_in", None)
    assert len(whole.splitlines()) == 7


def test_input_stage_puts_copies_in_parallel():
    cell = CELL.replace(".ends deser", "XCckd    ckd     vss     cparasitic c=3f\n.ends deser")
    lines = lane.input_stage(cell, "deser", "deser_in", (("XMck", "XCck"),), copies=14).splitlines()
    assert lines[1].endswith("sg13_lv_nmos w=0.15u l=0.13u ng=1 m=14")
    assert lines[2] == "XCckd ckd vss cparasitic c=4.2e-14"
    with pytest.raises(lane.LaneError):
        lane.input_stage(CELL, "deser", "deser_in", GROUPS, copies=14)      # the rppd takes no copies
    with pytest.raises(lane.LaneError):
        lane.input_stage(cell, "deser", "deser_in", (("XMck",),), copies=0)


def test_input_stage_takes_any_prefix_of_a_group():
    stage = lane.input_stage(CELL.replace("XRck", "XMck0n"), "deser", "deser_in", (("XRck", "XMck"),))
    assert [line.split()[0] for line in stage.splitlines()[1:-1]] == ["XMck0n", "XMck1n"]


@pytest.mark.parametrize("netlist, groups, pins", [
    (CELL, (("XMnone",),), ()),
    (CELL, (("XRck", "XMnone"), ("XMnone",)), ()),
    (CELL.replace(".ends deser", ""), (("XRck",),), ()),
    ("", (("XRck",),), ()),
    (CELL + CELL, (("XRck",),), ()),
    (CELL, (("XRck",), ("XMsh0a",)), ("d", "ck", "wck")),
])
def test_input_stage_refuses_a_missing_device_cell_or_pin(netlist, groups, pins):
    with pytest.raises(lane.LaneError):
        lane.input_stage(netlist, "deser", "deser_in", groups, pins)


def test_driver_levels_and_edges():
    lines = lane.driver([1, 0, 0, 1])
    plus = next(line for line in lines if line.startswith("Bs_drvp"))
    # 200 mV a side around the common mode, 25 ps edges at 100 ps and 300 ps
    assert plus.endswith("V = pwl(time, 0, 0.2, 1e-10, 0.2, 1.25e-10, -0.2, 3e-10, -0.2, 3.25e-10, 0.2, 1, 0.2)")
    minus = next(line for line in lines if line.startswith("Bs_drvn"))
    assert minus.endswith("V = pwl(time, 0, -0.2, 1e-10, -0.2, 1.25e-10, 0.2, 3e-10, 0.2, 3.25e-10, -0.2, 1, -0.2)")


def clock_wave(line, time):
    """Evaluate a clock_phase B source over time."""
    expression = line.split("V = ", 1)[1]
    return eval(expression, {"tanh": np.tanh, "sin": np.sin, "time": time})


@pytest.mark.parametrize("degrees", [0, 45, 135])
def test_clock_phase_crossing_and_edge(degrees):
    plus, minus, *_ = lane.clock_phase("ph", degrees)
    time = np.arange(0, 3 * lane.PERIOD, 0.01e-12)
    high, low = clock_wave(plus, time), clock_wave(minus, time)
    assert np.allclose(high + low, -0.8)
    grown = time > lane.CLOCK_RISE
    assert high[grown].max() == pytest.approx(0.0, abs=1e-6)
    assert high[grown].min() == pytest.approx(-0.8, abs=1e-6)

    # both sides start at the common mode
    assert high[0] == pytest.approx(-0.4, abs=1e-3)

    # rising crossing half an edge after degrees / 360 of a period, once grown
    rising = time[1:][(high[:-1] < -0.4) & (high[1:] >= -0.4) & grown[1:]]
    start = degrees / 360 * lane.PERIOD + lane.PERIOD
    assert rising[0] == pytest.approx(start + lane.CLOCK_EDGE / 2, abs=0.05e-12)

    # 10-90 time of the rising edge
    edge = (time > start - 50e-12) & (time < start + 70e-12)
    ten = time[edge][np.argmax(high[edge] > -0.72)]
    ninety = time[edge][np.argmax(high[edge] > -0.08)]
    assert ninety - ten == pytest.approx(lane.CLOCK_EDGE, abs=0.5e-12)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

LANE_COUNTS = {"rx_term": 1, "ctle": 1, "la": 1, "clkrx": 4, "pi": 4, "sampler": 8, "divider": 1,
               "divider_in": 3, "demux": 1, "demux_in": 7, "demux_clock_in": 7, "c2c": 2, "deser": 1,
               "deser_in": 15, "wclk": 1, "bias": 1}
EXTRA = {"demux": 7, "demux_in": -7, "demux_clock_in": -7, "c2c": 15, "deser": 15, "deser_in": -15}


def test_extra_instances_of_the_lane():
    assert lane.extra_instances(LANE_COUNTS) == EXTRA
    deck = lane.lane(prbs.prbs7(40), 5, lane.pi_codes(70), LOADS, STAGE)
    assert deck.counts() == LANE_COUNTS


def test_power_sum_known_parts():
    each = {"demux": 5.0, "demux_in": 2.0, "demux_clock_in": 4.0, "c2c": 1.5, "deser": 0.4, "deser_in": 0.1}
    total, parts = lane.power_sum(250.0, each, lane.extra_instances(LANE_COUNTS))
    assert parts == pytest.approx({"lane": 250.0, "demux": 35.0, "demux_in": -14.0, "demux_clock_in": -28.0,
                                   "c2c": 22.5, "deser": 6.0, "deser_in": -1.5})
    assert total == pytest.approx(270.0)


def test_power_sum_missing_part_fails():
    each = {"demux": 5.0, "demux_in": 2.0, "c2c": 1.5, "deser": 0.4, "deser_in": 0.1}
    with pytest.raises(lane.LaneError):
        lane.power_sum(250.0, each, lane.extra_instances(LANE_COUNTS))


def deck_power(load_ma):
    """Slice power of the lane deck with each of its cells drawing 1 mA
    from each of its supplies and the demux stand-ins load_ma, the lane's
    supply total being the sum of them."""
    deck = lane.lane(prbs.prbs7(40), 5, lane.pi_codes(70), LOADS, STAGE)
    currents, lane_mw = {}, 0.0
    for name, cell, has_vcc, has_vdd in deck.instances:
        for supply, present, volts in (("vcc", has_vcc, 2.5), ("vdd", has_vdd, 1.2)):
            if present:
                amps = 1e-3 * (load_ma if cell in ("demux_in", "demux_clock_in") else deck.copies.get(name, 1))
                currents[f"i_{name}_{supply}"] = amps
                lane_mw += 1e3 * volts * amps
    each = lane.cell_power(deck.instances, currents, 2.5, 1.2, ["c2c_d2"], deck.copies)
    return lane.power_sum(lane_mw, each, lane.extra_instances(deck.counts())), each


def test_slice_power_counts_eight_demuxes_and_no_lane_load():
    (total, parts), each = deck_power(1.0)
    # eight demuxes at the lane's one, 2.5 mW each
    assert each["demux"] == pytest.approx(2.5)
    assert parts["demux"] == pytest.approx(7 * 2.5)
    # sixteen data converters at c2c_d2's 3.7 mW
    assert each["c2c"] == pytest.approx(2.5 + 1.2)
    assert parts["c2c"] == pytest.approx(15 * 3.7)
    # the demux stand-ins come out whatever they draw
    (heavier, _), _ = deck_power(3.0)
    assert heavier == pytest.approx(total)
    assert parts["demux_in"] == pytest.approx(-7 * 2.5) and parts["demux_clock_in"] == pytest.approx(-7 * 2.5)


@pytest.mark.parametrize("lane_mw, part", [(0.0, 1.0), (float("nan"), 1.0), (250.0, float("nan")), (250.0, -1.0)])
def test_power_sum_refuses_bad_figures(lane_mw, part):
    with pytest.raises(lane.LaneError):
        lane.power_sum(lane_mw, {"deser": part}, {"deser": 15})


INSTANCES = [("c2c_d2", "c2c", True, True), ("c2c_d0", "c2c", True, True),
             ("c2c_clock", "c2c", True, True), ("deser", "deser", False, True)]
CURRENTS = {"i_c2c_d2_vcc": 1e-3, "i_c2c_d2_vdd": 2e-3, "i_c2c_d0_vcc": 1e-3, "i_c2c_d0_vdd": 1e-3,
            "i_c2c_clock_vcc": 1e-3, "i_c2c_clock_vdd": 10e-3, "i_deser_vdd": 0.5e-3}


def test_cell_power_prices_converters_as_data_converters():
    each = lane.cell_power(INSTANCES, CURRENTS, 2.5, 1.2, ["c2c_d2", "c2c_d0"])
    # 2.5 mW of vcc each, 2.4 and 1.2 mW of vdd: the clock converter's 12 mW is left out
    assert each["c2c"] == pytest.approx(2.5 + 1.8)
    assert each["deser"] == pytest.approx(0.6)


def test_cell_power_divides_by_the_copies():
    instances = [("din_a", "deser_in", False, True), ("din_idle", "deser_in", False, True)]
    currents = {"i_din_a_vdd": 1e-3, "i_din_idle_vdd": 14e-3}
    each = lane.cell_power(instances, currents, 2.5, 1.0, [], {"din_idle": 14})
    assert each["deser_in"] == pytest.approx(1.0)
    with pytest.raises(lane.LaneError):
        lane.cell_power(instances, currents, 2.5, 1.0, [], {"din_idle": 0})


def test_cell_power_multiplies_by_the_right_supply():
    currents = dict(CURRENTS, i_deser_vdd=1e-3)
    assert lane.cell_power(INSTANCES, currents, 2.5, 1.0, ["c2c_d2"])["deser"] == pytest.approx(1.0)
    assert lane.cell_power(INSTANCES, currents, 1.0, 1.2, ["c2c_d2"])["deser"] == pytest.approx(1.2)


@pytest.mark.parametrize("currents, converters", [
    ({key: value for key, value in CURRENTS.items() if key != "i_deser_vdd"}, ["c2c_d2"]),
    (dict(CURRENTS, i_c2c_d0_vcc=float("nan")), ["c2c_d2"]),
    (CURRENTS, []),
    (CURRENTS, ["c2c_d5"]),
])
def test_cell_power_refuses_missing_or_garbled_currents(currents, converters):
    with pytest.raises(lane.LaneError):
        lane.cell_power(INSTANCES, currents, 2.5, 1.2, converters)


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


# ----------------------------------------------------------------------------
# One attempt
# ----------------------------------------------------------------------------

def test_the_lane_runs_once_on_the_frozen_state(load_bench, monkeypatch):
    bench = load_bench("lane")
    calls = []

    def lost(name, body, **options):
        calls.append((name, options))
        raise bench.spice.SimulationError(f"{name}: Timestep too small; time = 4.97e-09")

    monkeypatch.setattr(bench.spice, "run", lost)
    with pytest.raises(bench.spice.SimulationError):
        bench.run_lane("* body")
    assert len(calls) == 1 and calls[0][0] == "lane"
    assert "netlist" not in calls[0][1]


# ----------------------------------------------------------------------------
# Channel of the lane
# ----------------------------------------------------------------------------

def configuration(path):
    import tomllib
    return tomllib.loads((CELLS.parent / path).read_text())


def test_the_lane_takes_a_known_channel_only(load_bench):
    bench = load_bench("lane")
    with pytest.raises(SystemExit):
        bench.main(["--channel", "nokit"])


def test_the_lane_includes_the_chosen_channel(load_bench, monkeypatch):
    bench = load_bench("lane")
    calls = []
    monkeypatch.setattr(bench.spice, "run", lambda name, body, **options: calls.append(options))
    bench.run_lane("* body", "20db")
    assert [Path(path).name for path in calls[0]["includes"]] == ["channel_20db.sp"]


def test_the_20db_lane_stays_outside_the_judged_configuration():
    judged = configuration("signoff/fanburst.toml")
    stretch = configuration("benches/lane_20db.toml")
    assert stretch["include"] == "signoff/fanburst.toml"
    assert not any("--channel" in bench["command"] for bench in judged["bench"])
    lane_bench = next(bench for bench in judged["bench"] if bench["name"] == "lane")
    (bench,) = stretch["bench"]
    assert bench["command"].endswith("benches/lane.py --channel 20db")
    assert bench["cell"] == lane_bench["cell"]
    assert "spec" not in stretch
