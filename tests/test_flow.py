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


def test_activity_counts_read():
    assert flow.activity_counts(case("flow_power.rpt")) == (357, 26)


def test_activity_counts_missing_fails():
    text = case("flow_power.rpt").replace("registers_propagated 26\n", "")
    with pytest.raises(FlowReportError, match="registers_propagated"):
        flow.activity_counts(text)


def test_no_register_annotated_fails():
    with pytest.raises(FlowReportError, match="no register"):
        flow.activity_counts(case("flow_power.rpt").replace("registers_annotated 357", "registers_annotated 0"))


# ---------------------------------------------------------------- locked activity
# A 4 ns clock from 100 ns, a two-bit count on its rising edges, a flag high
# from 4 to 16 ns of every 16 ns and a bus held at 2. The window runs from
# 100 to 140 ns, so the flag is high for 28 ns of it, and changes outside the
# window must not count.

def vcd(unknown_at=None, timescale="1ns", factor=1):
    lines = [f"$timescale {timescale} $end",
             "$scope module tb $end", "$scope module dut $end",
             "$var wire 1 ! clk $end",
             "$var reg 2 \" count [1:0] $end",
             "$var reg 1 # flag $end",
             "$var wire 2 % held [1:0] $end",
             "$var parameter 32 & WIDTH $end",
             "$upscope $end", "$upscope $end",
             "$var wire 1 ' outside $end",
             "$enddefinitions $end",
             "$comment Show the parameter values. $end",
             "$dumpall", "b10 &", "$end",
             f"#{90 * factor}", "$dumpvars", "x!", "bx \"", "0#", "b10 %", "0'", "$end",
             f"#{100 * factor}", "0!", "b0 \""]
    count = 0
    for step in range(1, 26):
        time = 100 + 2 * step
        lines.append(f"#{time * factor}")
        lines.append(f"{step % 2}!")
        if step % 2:
            count = (count + 1) % 4
            lines.append(f"b{count:b} \"")
        if (time - 100) % 16 == 4:
            lines.append("1#")
        if (time - 100) % 16 == 0:
            lines.append("0#")
        if unknown_at == time:
            lines.append("x#")
    return "\n".join(lines) + "\n"


def test_activity_known_answer():
    activity = flow.vcd_activity(vcd(), 100.0, 140.0, "tb.dut")
    assert activity["clk"] == pytest.approx((0.5, 0.5))
    assert activity["count[0]"][0] == pytest.approx(10 / 40)
    assert activity["count[1]"][0] == pytest.approx(5 / 40)
    assert activity["flag"] == pytest.approx((5 / 40, 28 / 40))
    assert activity["held[1]"] == (0.0, 1.0)
    assert activity["held[0]"] == (0.0, 0.0)
    assert "WIDTH" not in activity and "outside" not in activity


def test_activity_in_picoseconds():
    activity = flow.vcd_activity(vcd(timescale="1ps", factor=1000), 100.0, 140.0, "tb.dut")
    assert activity["clk"] == pytest.approx((0.5, 0.5))
    assert activity["count[1]"][0] == pytest.approx(5 / 40)


def test_changes_after_the_window_not_counted():
    short = flow.vcd_activity(vcd(), 100.0, 120.0, "tb.dut")
    assert short["clk"][0] == pytest.approx(0.5)
    assert short["count[1]"][0] == pytest.approx(2 / 20)


def test_unknown_in_the_window_fails():
    with pytest.raises(FlowReportError, match="unknown value of tb.dut.flag"):
        flow.vcd_activity(vcd(unknown_at=110), 100.0, 140.0, "tb.dut")


def test_window_before_the_values_fails():
    with pytest.raises(FlowReportError, match="no values at 80"):
        flow.vcd_activity(vcd(), 80.0, 140.0, "tb.dut")


def test_garbled_value_fails():
    with pytest.raises(FlowReportError, match="unread VCD value"):
        flow.vcd_activity(vcd().replace("#104\n", "#104\nq!\n"), 100.0, 140.0, "tb.dut")


def test_vcd_without_timescale_fails():
    with pytest.raises(FlowReportError, match="timescale"):
        flow.vcd_activity(vcd().replace("$timescale 1ns $end\n", ""), 100.0, 140.0, "tb.dut")


def test_wrong_scope_fails():
    with pytest.raises(FlowReportError, match="no variable under tb.core"):
        flow.vcd_activity(vcd(), 100.0, 140.0, "tb.core")


def test_activity_window_read():
    assert flow.activity_window("lock_activity window_ns 3812.0 19812.0\n") == (3812.0, 19812.0)


def test_activity_window_missing_fails():
    with pytest.raises(FlowReportError, match="no lock within"):
        flow.activity_window("lock_activity no lock within 20000 ns\n")


def test_activity_tcl_lists_bits_and_widths(tmp_path):
    path = tmp_path / "lock_activity.tcl"
    flow.write_activity_tcl({"count[1]": (0.125, 0.5), "count[0]": (0.25, 0.5), "flag": (0.05, 0.75)},
                            (100.0, 140.0), "test", path)
    text = path.read_text()
    assert "set lock_window_ns {100.0 140.0}" in text
    assert "{count[0]} {0.25 0.5}" in text and "{flag} {0.05 0.75}" in text
    assert "{count} 2" in text and "{flag} 1" in text


# ---------------------------------------------------------------- whole run

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="6_corners.rpt is missing"):
        flow.figures(tmp_path)
