# ============================================================================
# test_flow.py  readers of the flow's reports
# ============================================================================
from pathlib import Path

import pytest

from pllsim import flow
from pllsim.flow import FlowReportError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- timing

def test_slow_worse_setup_fast_worse_hold():
    assert flow.worst_slacks(flow.corner_slacks(case("flow_corners.rpt"))) == (0.215, 0.048)


def test_fast_worse_setup_slow_worse_hold():
    assert flow.worst_slacks(flow.corner_slacks(case("flow_corners_swapped.rpt"))) == (-0.125, 0.021)


def test_missing_corner_fails():
    with pytest.raises(FlowReportError, match="fast"):
        flow.worst_slacks(flow.corner_slacks(case("flow_corners_no_fast.rpt")))


def test_garbled_slack_line_fails():
    with pytest.raises(FlowReportError, match="unread line"):
        flow.corner_slacks(case("flow_corners_garbled.rpt"))


def test_slack_report_without_header_fails():
    with pytest.raises(FlowReportError, match="header"):
        flow.corner_slacks(case("flow_corners.rpt").split("\n", 1)[1])


# ---------------------------------------------------------------- routing

def test_route_violations_counted():
    assert flow.route_violations(case("flow_drc.rpt"), case("flow_route.log")) == 2


def test_clean_route_gives_zero():
    log = case("flow_route.log").replace("= 2.", "= 0.")
    assert flow.route_violations("", log) == 0


def test_report_and_log_disagree_fails():
    with pytest.raises(FlowReportError, match="lists 0"):
        flow.route_violations("", case("flow_route.log"))


def test_route_log_without_total_fails():
    with pytest.raises(FlowReportError, match="no violation total"):
        flow.route_violations(case("flow_drc.rpt"), "[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_nets_counted():
    assert flow.antenna_violations(case("flow_antennas.log"), case("flow_antennas.rpt")) == 3
    assert flow.antenna_violations(case("flow_antennas_clean.log"), "") == 0


def test_antenna_totals_missing_fails():
    with pytest.raises(FlowReportError, match="antenna"):
        flow.antenna_violations(case("flow_antennas.log").splitlines()[0], case("flow_antennas.rpt"))


def test_antenna_report_disagreeing_fails():
    with pytest.raises(FlowReportError, match="does not agree"):
        flow.antenna_violations(case("flow_antennas.log"), "")


# ---------------------------------------------------------------- cells

def test_cells_without_fill():
    assert flow.cell_usage(case("flow_report.log")) == (100, 2000.0, 38.0)


def test_missing_design_area_fails():
    text = "\n".join(line for line in case("flow_report.log").splitlines() if not line.startswith("Design area"))
    with pytest.raises(FlowReportError, match="design area"):
        flow.cell_usage(text)


def test_missing_cell_table_fails():
    with pytest.raises(FlowReportError, match="cell type"):
        flow.cell_usage(case("flow_report.log").replace("Cell type report:", "Cell report:"))


def test_garbled_cell_row_fails():
    text = case("flow_report.log").replace("  Sequential cell                          20", "  Sequential cell  2O")
    with pytest.raises(FlowReportError):
        flow.cell_usage(text)


# ---------------------------------------------------------------- power

def test_power_total_in_mw():
    assert flow.total_power_mw(case("flow_power.rpt")) == pytest.approx(1.23, rel=1e-6)


def test_power_without_total_fails():
    text = "\n".join(line for line in case("flow_power.rpt").splitlines() if not line.startswith("Total"))
    with pytest.raises(FlowReportError, match="total row"):
        flow.total_power_mw(text)


def test_power_total_that_does_not_add_up_fails():
    with pytest.raises(FlowReportError, match="add up"):
        flow.total_power_mw(case("flow_power.rpt").replace("1.23e-03 100.0%", "2.46e-03 100.0%"))


def test_power_file_round_trip(tmp_path):
    path = tmp_path / "logic_power.txt"
    flow.write_power_file(1.2345, "test", path)
    assert flow.read_power_file(path) == pytest.approx(1.2345)


def test_missing_power_file_fails(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        flow.read_power_file(tmp_path / "logic_power.txt")


def test_power_tolerance():
    assert flow.power_agrees(1.04, 1.0)
    assert not flow.power_agrees(1.06, 1.0)
    assert not flow.power_agrees(0.94, 1.0)


def test_supply_sum_adds_logic_in_mw():
    analog = {"oscillator": 22.69e-3, "divider": 5.16e-3, "pump": 0.35e-3}
    assert flow.supply_sum_mw(analog, 1.5) == pytest.approx(29.70)


def test_committed_power_file_reads():
    assert flow.read_power_file() > 0


# ---------------------------------------------------------------- whole run

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="6_corners.rpt is missing"):
        flow.figures(tmp_path)
