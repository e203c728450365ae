# ============================================================================
# tests/test_deser_bench.py : deser bench deck and word clock load
# ============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from fanburst import interpolator, lane, spice

ROOT = Path(__file__).resolve().parents[1]
LOADS = {"ck": 4e-15, "wck": 2e-15}


@pytest.fixture(scope="module")
def bench(load_bench):
    return load_bench("deser")


def instances(text, cell):
    return [line.split("$")[0].split() for line in text.splitlines()
            if line.split() and line.split()[0][0] in "Xx" and line.split("$")[0].split()[-1] == cell]


# ----------------------------------------------------------------------------
# Retiming banks on the word clock
# ----------------------------------------------------------------------------

def test_four_banks_clocked_from_the_word_clock(bench):
    text = bench.deck([0, 1, 1, 0], LOADS)
    banks = instances(text, "pi_ret")
    assert len(banks) == bench.BANKS == 4
    assert all(tokens[8] == "wck_banks" for tokens in banks)
    assert re.search(r"^Vbanks\s+wordclk\s+wck_banks\s+0\s*$", text, re.MULTILINE)


def test_bank_pin_order_matches_the_cell(bench):
    header = next(line for line in (ROOT / "cells" / "pi_ret.sp").read_text().splitlines()
                  if line.lower().startswith(".subckt"))
    ports = header.split()[2:]
    assert ports[:7] == [f"d{pin}" for pin in bench.CODE_PINS]
    assert ports[7] == "wck"
    assert ports[8:15] == list(bench.CODE_PINS)


def test_banks_hold_their_codes_behind_a_source(bench):
    text = bench.deck([0, 1], LOADS)
    codes = list(lane.pi_codes(bench.BANK_CODE).values())
    for index, code in enumerate(codes):
        levels = interpolator.switches(code).bits
        for pin in bench.CODE_PINS:
            source = re.search(rf"^Vb{index}{pin}\s+lb{index}{pin}\s+0\s+\{{vdd\*(\d)\}}", text, re.MULTILINE)
            assert source and int(source.group(1)) == levels[pin]
            assert re.search(rf"^Rb{index}{pin}\s+lb{index}{pin}\s+db{index}{pin}\s+{bench.CODE_SOURCE}\s*$",
                             text, re.MULTILINE)


def test_bank_outputs_drive_the_pin_filters(bench):
    text = bench.deck([0, 1], LOADS)
    loads = instances(text, "pi_pins")
    assert len(loads) == bench.BANKS
    for index, tokens in enumerate(loads):
        assert tokens[1:8] == [f"b{index}{pin}" for pin in bench.CODE_PINS]


def test_word_net_counts_a_branch_for_each_bank(bench):
    text = bench.deck([0, 1], LOADS)
    value = float(re.search(r"^Xww\s+wordclk\s+0\s+cparasitic c=(\S+)", text, re.MULTILINE).group(1))
    branches = bench.OTHER_CELLS + 1 + bench.BANKS
    expected = (bench.WORD_TRUNK + bench.LOGIC_PIN + branches * bench.WORD_BRANCH
                + bench.OTHER_CELLS * LOADS["wck"])
    assert value == pytest.approx(expected, rel=1e-3)


# ----------------------------------------------------------------------------
# Pin filters cut from the interpolator
# ----------------------------------------------------------------------------

def test_pin_filters_of_the_interpolator(bench):
    text = bench.pin_filters((ROOT / "cells" / "pi.sp").read_text())
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "pi_pins", *bench.CODE_PINS, "vss"]
    resistors = [line.split() for line in lines if "rppd" in line.split()]
    caps = [line.split() for line in lines if "cap_cmim" in line.split()]
    assert sorted({tokens[1] for tokens in resistors}) == sorted(bench.CODE_PINS)
    assert {tokens[1] for tokens in caps} == {tokens[2] for tokens in resistors}
    assert not any(model in text for model in lane.MOS_MODELS)


def test_pin_filters_refuse_a_pin_without_one(bench):
    text = "\n".join(line for line in (ROOT / "cells" / "pi.sp").read_text().splitlines()
                     if not line.startswith("XRx0"))
    with pytest.raises(spice.SimulationError, match="s0"):
        bench.pin_filters(text)


def test_pin_filters_refuse_a_missing_cell(bench):
    with pytest.raises(spice.SimulationError):
        bench.pin_filters(".subckt other a b\n.ends\n")


# ----------------------------------------------------------------------------
# Charge of the banks' clock inputs
# ----------------------------------------------------------------------------

def ramp_current(capacitance, vdd, edges, edge=60e-12, step=2e-12, stop=20e-9):
    time = np.arange(0.0, stop, step)
    current = np.zeros_like(time)
    for start in edges:
        current[(time >= start) & (time < start + edge)] = capacitance * vdd / edge
    return time, current


def test_pin_capacitance_known_answer(bench):
    per_bank = 9e-15
    edges = np.array([3.2e-9, 6.4e-9, 9.6e-9])
    time, current = ramp_current(bench.BANKS * per_bank, 1.2, edges - 30e-12)
    assert bench.pin_capacitance(time, current, edges, 1.2) == pytest.approx(per_bank, rel=0.02)


def test_pin_capacitance_skips_edges_outside_the_run(bench):
    edges = np.array([0.1e-9, 6.4e-9, 19.9e-9])
    time, current = ramp_current(bench.BANKS * 5e-15, 1.2, edges - 30e-12)
    assert bench.pin_capacitance(time, current, edges, 1.2) == pytest.approx(5e-15, rel=0.02)


def test_pin_capacitance_needs_an_edge(bench):
    time, current = ramp_current(1e-15, 1.2, [])
    with pytest.raises(spice.SimulationError):
        bench.pin_capacitance(time, current, np.array([19.95e-9]), 1.2)
