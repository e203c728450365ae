# ============================================================================
# tests/test_stimulus.py : PWL bench sources
# ============================================================================
import pytest

from fanburst import stimulus


def test_levels_pwl_edges_at_changes_only():
    text = stimulus.levels_pwl([1, 1, 0, 1], 100e-12, 20e-12, 1e-9, "H", "L")
    assert text == "0.00p H 1200.00p H 1220.00p L 1300.00p L 1320.00p H"


def test_cml_source_pair_is_complementary():
    text = stimulus.cml_source("d", "inp", "inn", [0, 1], 1e-9, 10e-12, 0.0, 0.25, 500)
    plus, minus = [line for line in text.splitlines() if line.startswith("Vd")]
    assert "0.00p -0.25 1000.00p -0.25 1010.00p 0" in plus
    assert "0.00p 0 1000.00p 0 1010.00p -0.25" in minus
    assert "Rdp  d_sp inp  500" in text and "Rdn  d_sn inn 500" in text


def test_empty_stream_fails():
    with pytest.raises(ValueError):
        stimulus.levels_pwl([], 1e-9, 1e-11, 0.0, "1", "0")
