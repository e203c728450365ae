# ============================================================================
# tests/test_reduce.py : joined fingers of the reduced extraction
# ============================================================================
import importlib.util
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SWAPPED = """* pi
.subckt pi a b g vss
X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.3p pd=3u as=0.7p ps=6u w=1u l=0.13u pre_layout=0
C0 a vss 2e-15
.ends pi
"""


@pytest.fixture(scope="module")
def reduce():
    spec = importlib.util.spec_from_file_location("reduce", ROOT / "layout/reduce.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def device(text):
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 1
    fields = lines[0].split()
    return fields[1:4], dict(field.split("=") for field in fields[6:])


def junctions(reduce, text):
    """Junction area and perimeter on each net, from every device line."""
    area, perimeter = Counter(), Counter()
    for line in text.splitlines():
        fields = line.split()
        if not (line.startswith("X") and reduce.MOS.fullmatch(fields[5])):
            continue
        values = dict(field.split("=") for field in fields[6:])
        area[fields[1]] += reduce.number(values["ad"])
        area[fields[3]] += reduce.number(values["as"])
        perimeter[fields[1]] += reduce.number(values["pd"])
        perimeter[fields[3]] += reduce.number(values["ps"])
    return area, perimeter


# ----------------------------------------------------------------------------
# Junctions by terminal net
# ----------------------------------------------------------------------------

def test_swapped_finger_adds_to_its_own_net(reduce):
    text, counts = reduce.reduced(SWAPPED)
    (drain, gate, source), values = device(text)
    assert counts["fingers"] == 1
    assert (drain, gate, source) == ("a", "g", "b")
    assert reduce.number(values["ad"]) == pytest.approx(0.8e-12)
    assert reduce.number(values["pd"]) == pytest.approx(7e-6)
    assert reduce.number(values["as"]) == pytest.approx(0.5e-12)
    assert reduce.number(values["ps"]) == pytest.approx(5e-6)
    assert values["ng"] == "2" and reduce.number(values["w"]) == pytest.approx(2e-6)


def test_swapped_finger_first(reduce):
    lines = SWAPPED.splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    text, _ = reduce.reduced("\n".join(lines))
    (drain, _, source), values = device(text)
    assert (drain, source) == ("b", "a")
    assert reduce.number(values["ad"]) == pytest.approx(0.5e-12)
    assert reduce.number(values["as"]) == pytest.approx(0.8e-12)


def test_every_net_keeps_its_junctions(reduce):
    text, _ = reduce.reduced(SWAPPED)
    before, after = junctions(reduce, SWAPPED), junctions(reduce, text)
    for old, new in zip(before, after):
        assert set(old) == set(new)
        for net in old:
            assert new[net] == pytest.approx(old[net])


def test_tied_drain_and_source(reduce):
    tied = SWAPPED.replace("X0 a g b", "X0 a g a").replace("X1 b g a", "X1 a g a")
    text, _ = reduce.reduced(tied)
    _, values = device(text)
    assert reduce.number(values["ad"]) == pytest.approx(0.4e-12)
    assert reduce.number(values["as"]) == pytest.approx(0.9e-12)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_finger_without_junctions_fails(reduce):
    broken = re.sub(r"(X1 .*?) ad=0.3p pd=3u", r"\1", SWAPPED)
    with pytest.raises(ValueError):
        reduce.reduced(broken)


def test_garbled_area_fails(reduce):
    with pytest.raises(ValueError):
        reduce.reduced(SWAPPED.replace("as=0.7p", "as=0.7q"))
