# ============================================================================
# tests/test_ends.py : worst figures over the temperature ends
# ============================================================================
import pytest

from fanburst import ends


def test_duty_worst_in_either_order():
    assert ends.duty_worst([44.0, 55.0]) == 44.0
    assert ends.duty_worst([55.0, 44.0]) == 44.0
    assert ends.duty_worst([46.0, 57.0]) == 57.0
    assert ends.duty_worst([57.0, 46.0]) == 57.0


def test_worst_picks_each_direction_in_either_order():
    cold = {"errors": 0, "delay": 1.51, "margin": 1.66, "duty": 55.9}
    hot = {"errors": 2, "delay": 1.53, "margin": 1.62, "duty": 54.6}
    picks = {"errors": "max", "delay": "max", "margin": "min", "duty": "duty"}
    for per_end in ({-5.0: cold, 105.0: hot}, {105.0: hot, -5.0: cold}):
        figures = ends.worst(per_end, picks)
        assert figures == {"errors": 2, "delay": 1.53, "margin": 1.62, "duty": 55.9}


def test_worst_rejects_garbled_input():
    with pytest.raises(ValueError):
        ends.worst({}, {"errors": "max"})
    with pytest.raises(ValueError):
        ends.worst({27.0: {"errors": 0}}, {"errors": "largest"})
    with pytest.raises(KeyError):
        ends.worst({27.0: {"errors": 0}}, {"bits": "min"})
    with pytest.raises(ValueError):
        ends.duty_worst([50.0, float("nan")])


def test_end_names():
    assert ends.end_name(-5.0, 27.0) == "cold"
    assert ends.end_name(105.0, 27.0) == "hot"
    assert ends.end_name(27.0, 27.0) == "mid"
