# ============================================================================
# tests/test_spice.py : ngspice log reading
# ============================================================================
import numpy as np
import pytest

from fanburst import spice


def test_gmin_stepping_is_not_an_error():
    log = "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"
    assert spice.errors(log) == []


@pytest.mark.parametrize("line", [
    "Error: no such vector v(out)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "run simulation(s) aborted",
    "tdel failed! (measure)",
])
def test_fatal_lines_are_errors(line):
    assert spice.errors("ok\n" + line + "\n") == [line]


def test_measures_reads_name_value_pairs():
    values = spice.measures("gain_db = 2.5e+01\ntdel               =  1.2e-11 targ= 2e-9\nnoise\n")
    assert values == {"gain_db": 25.0, "tdel": 1.2e-11}


def test_load_table_checks_columns(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, [[0, 1, 0, 2], [1e-12, 1.5, 1e-12, 2.5]])
    table = spice.load_table(path, ["a", "b"])
    assert table["b"].tolist() == [2.0, 2.5]
    with pytest.raises(spice.SimulationError):
        spice.load_table(path, ["a", "b", "c"])


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.corner()


def test_run_first_falls_back_in_order(monkeypatch):
    seen = []

    def fake_run(name, text, temp=None):
        seen.append(text)
        if "gear" not in text:
            raise spice.SimulationError("timestep too small")
        return "folder", "log"

    monkeypatch.setattr(spice, "run", fake_run)
    variants = [{"<m>": "trap"}, {"<m>": "gear"}, {"<m>": "never"}]
    assert spice.run_first("x", "method=<m>", variants) == ("folder", "log", 1)
    assert seen == ["method=trap", "method=gear"]


def test_run_first_raises_the_last_failure(monkeypatch):
    def fake_run(name, text, temp=None):
        raise spice.SimulationError(text)

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError, match="b"):
        spice.run_first("x", "<k>", [{"<k>": "a"}, {"<k>": "b"}])


# ----------------------------------------------------------------------------
# Other end of the temperature range
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("temp, other", [(105, -5), (-5, 105), (27, None), (100, -5), (0, 105)])
def test_other_end_known_values(temp, other):
    assert spice.other_end(temp) == other


@pytest.mark.parametrize("temp", [-40, 125, float("nan")])
def test_other_end_refuses_temperatures_outside_the_range(temp):
    with pytest.raises(spice.SimulationError):
        spice.other_end(temp)


def test_run_places_the_other_temperature_after_the_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 105\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VCC", "2.5")
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    body = "\n".join([".model dm d is=1e-14", "V1 a 0 0.6", "D1 a 0 dm",
                       ".control", "op", "let current = i(V1)", "print current", ".endc"])
    _, hot = spice.run("hot", body)
    _, cold = spice.run("cold", body, temp=-5)
    current = {name: abs(spice.measures(log)["current"]) for name, log in (("hot", hot), ("cold", cold))}
    assert current["hot"] > 100 * current["cold"]
    deck = (tmp_path / "cold" / "cold.sp").read_text().splitlines()
    assert deck.index(".temp -5") > deck.index(f".include {tmp_path / 'cold' / 'header.spice'}")


def test_header_loses_only_the_cells_that_the_netlist_defines(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "sampler.sp").write_text(".subckt sampler a b\n.ends\n")
    (cells / "clkrx.sp").write_text(".subckt clkrx a b\n.ends\n")
    header = "\n".join([".temp 27", f'.include "{cells / "sampler.sp"}"', f'.include "{cells / "clkrx.sp"}"'])
    text = spice.header_without(header, ".subckt sampler a b\nR1 a b 1\n.ends\n")
    assert ".temp 27" in text and "clkrx.sp" in text and "sampler.sp" not in text


def test_header_with_a_missing_cell_file_fails(tmp_path):
    missing = tmp_path / "cells" / "sampler.sp"
    with pytest.raises(spice.SimulationError):
        spice.header_without(f'.include "{missing}"', ".subckt sampler a b\n.ends\n")


def test_nominal_header_drops_only_the_mismatch_sections():
    header = "\n".join([".lib /kit/cornerMOSlv.lib mos_ss_mismatch", ".lib /kit/cornerHBT.lib hbt_wcs_mismatch",
                        ".lib /kit/cornerDIO.lib dio_ss", ".option seed=3"])
    text = spice.without_mismatch(header).splitlines()
    assert text == [".lib /kit/cornerMOSlv.lib mos_ss", ".lib /kit/cornerHBT.lib hbt_wcs",
                    ".lib /kit/cornerDIO.lib dio_ss", ".option seed=3"]
