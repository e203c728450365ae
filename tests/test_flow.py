# ============================================================================
# tests/test_flow.py : report parsing of the flow bench
# ============================================================================
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases" / "flow"


@pytest.fixture(scope="module")
def flow(load_bench):
    return load_bench("flow")


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------

def test_worst_slack_reads_both_checks(flow):
    text = case("timing_slow.log")
    assert flow.worst_slack(text, "max") == pytest.approx(-4.1914)
    assert flow.worst_slack(text, "min") == pytest.approx(0.3961)


def test_worst_slack_keeps_its_sign(flow):
    text = "worst slack max 0.2500\nworst slack min -0.0125\n"
    assert flow.worst_slack(text, "max") == pytest.approx(0.25)
    assert flow.worst_slack(text, "min") == pytest.approx(-0.0125)


def test_worst_slack_missing_fails(flow):
    text = case("timing_slow.log").replace("worst slack min 0.3961\n", "")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "min")


def test_worst_slack_garbled_fails(flow):
    with pytest.raises(flow.FlowError):
        flow.worst_slack("worst slack max INF\n", "max")
    with pytest.raises(flow.FlowError):
        flow.worst_slack("worst slack max -1.0\nworst slack max -2.0\n", "max")


# ----------------------------------------------------------------------------
# Derate read back from the timer
# ----------------------------------------------------------------------------

def test_derate_without_type_covers_cells_and_nets(flow):
    assert flow.derate_percent(case("timed.sdc")) == pytest.approx(5.0)


def test_derate_takes_the_smallest_of_four(flow):
    assert flow.derate_percent(case("timed_split.sdc")) == pytest.approx(4.0)


@pytest.mark.parametrize("early, late, expected", [(0.94, 1.03, 3.0), (0.97, 1.06, 3.0)])
def test_derate_picks_the_worse_side_in_both_orders(flow, early, late, expected):
    text = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert flow.derate_percent(text) == pytest.approx(expected)


def test_derate_missing_side_fails(flow):
    with pytest.raises(flow.FlowError):
        flow.derate_percent(case("timed_late_only.sdc"))


def test_derate_absent_fails(flow):
    with pytest.raises(flow.FlowError):
        flow.derate_percent("create_clock -name clock -period 3.2000 [get_ports {clock}]\n")


def test_derate_garbled_fails(flow):
    with pytest.raises(flow.FlowError):
        flow.derate_percent("set_timing_derate -early\nset_timing_derate -late 1.05\n")


# ----------------------------------------------------------------------------
# Routing and antenna violations, cell count
# ----------------------------------------------------------------------------

def test_route_violations_take_the_last_count(flow):
    assert flow.route_violations(case("route.log")) == 0
    assert flow.route_violations(case("route_dirty.log")) == 3


def test_route_log_without_count_fails(flow):
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0194] Start detail routing.\n")


def test_drc_report_entries(flow):
    assert flow.drc_report_count(case("route_drc.rpt")) == 3
    assert flow.drc_report_count("") == 0


def test_antenna_count(flow):
    assert flow.antenna_violations(case("checks.log")) == 0
    assert flow.antenna_violations(case("checks_antenna.log")) == 2


def test_antenna_count_missing_fails(flow):
    text = "\n".join(line for line in case("checks.log").splitlines() if "net violations" not in line)
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(text)


def test_cell_figures(flow):
    cells, area = flow.cell_figures(case("checks.log"))
    assert cells == 6211
    assert area == pytest.approx(101234.5)


def test_cell_figures_missing_fails(flow):
    with pytest.raises(flow.FlowError):
        flow.cell_figures(case("checks.log").replace("area_um2", "area"))


# ----------------------------------------------------------------------------
# Missing flow outputs
# ----------------------------------------------------------------------------

def test_missing_flow_outputs_fail(flow, tmp_path):
    for folder in ("results", "logs", "reports", "bench"):
        (tmp_path / folder).mkdir()
    (tmp_path / "results" / "6_final.odb").write_text("")
    (tmp_path / "results" / "6_final.spef").write_text("")
    with pytest.raises(flow.FlowError):
        flow.final_figures(tmp_path / "results", tmp_path / "logs", tmp_path / "reports", tmp_path / "bench")


def test_route_log_and_report_must_agree(flow, tmp_path):
    for folder in ("results", "logs", "reports", "bench"):
        (tmp_path / folder).mkdir()
    (tmp_path / "results" / "6_final.odb").write_text("")
    (tmp_path / "results" / "6_final.spef").write_text("")
    (tmp_path / "logs" / "5_2_route.log").write_text(case("route.log"))
    (tmp_path / "reports" / "5_route_drc.rpt").write_text(case("route_drc.rpt"))
    with pytest.raises(flow.FlowError, match="disagree"):
        flow.final_figures(tmp_path / "results", tmp_path / "logs", tmp_path / "reports", tmp_path / "bench")
