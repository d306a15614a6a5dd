# ============================================================================
# flow.py  figures from the ORFS reports of the routed logic
# ============================================================================
"""Readers of the reports that the stock flow writes for pll_ctrl. Each reader
raises FlowReportError when its report, or a part of it that it needs, is
missing or can't be read, so that the flow bench fails rather than print a
default. Times are in ns, areas in um^2 and power in mW."""
import re
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN   = "pll_ctrl"
CORNERS  = ("slow", "fast")

# The committed logic power is compared with each fresh run of the flow.
POWER_FILE      = Path(__file__).resolve().parent.parent / "flow" / "logic_power.txt"
POWER_TOLERANCE = 0.05

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(Exception):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def folders(work):
    """Report and log folders of a flow run under its work folder."""
    work = Path(work)
    tail = Path(PLATFORM) / DESIGN / "base"
    return work / "reports" / tail, work / "logs" / tail


# ---------------------------------------------------------------- routing

def route_violations(drc_report, route_log):
    """Violations left by detailed routing. The DRC report lists one 'violation type'
    entry each and is empty when clean, so its count must agree with the router's
    last total in the log."""
    listed = len(re.findall(r"^\s*violation type\s*:", drc_report, re.M))
    totals = re.findall(r"Number of violations\s*=\s*(\d+)", route_log)
    if not totals:
        raise FlowReportError("the detailed-route log has no violation total")
    if int(totals[-1]) != listed:
        raise FlowReportError(f"the DRC report lists {listed} violations, the router's log ends at {totals[-1]}")
    return listed


def antenna_violations(route_log, report):
    """Violating nets of the antenna check after detailed routing: the last totals in
    the router's log, with the check's own report empty exactly when they are zero."""
    nets = re.findall(r"Found\s+(\d+)\s+net violations", route_log)
    pins = re.findall(r"Found\s+(\d+)\s+pin violations", route_log)
    if not nets or not pins:
        raise FlowReportError("the detailed-route log has no antenna net or pin total")
    net, pin = int(nets[-1]), int(pins[-1])
    if (net == 0) != (pin == 0):
        raise FlowReportError(f"the antenna check gives {net} nets and {pin} pins")
    if (net == 0) != (report.strip() == ""):
        raise FlowReportError(f"the antenna check gives {net} nets, and its report does not agree")
    return net


# ---------------------------------------------------------------- timing

def corner_slacks(text):
    """{corner: (setup_ns, hold_ns)} from the flow's per-corner slack report."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "setup_ns", "hold_ns"]:
        raise FlowReportError("the corner slack report has no header")
    slacks = {}
    for fields in lines[1:]:
        if len(fields) != 3 or not all(re.fullmatch(NUMBER, field) for field in fields[1:]):
            raise FlowReportError(f"unread line in the corner slack report: {' '.join(fields)}")
        slacks[fields[0]] = (float(fields[1]), float(fields[2]))
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    """Worst setup and hold slack (ns) over the corners, each of which must be there."""
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise FlowReportError(f"no slack for corner {', '.join(missing)}")
    return min(slacks[corner][0] for corner in corners), min(slacks[corner][1] for corner in corners)


# ---------------------------------------------------------------- cells

def cell_usage(text):
    """Standard cells without fill: count, area (um^2) and utilisation (%) from the final report's log."""
    table = text.split("Cell type report:", 1)
    if len(table) < 2:
        raise FlowReportError("the final log has no cell type report")
    count, area, total = 0, 0.0, None
    for line in table[1].splitlines()[1:]:
        match = re.fullmatch(rf"\s*(\S.*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not match:
            break
        name, number, size = match.group(1), int(match.group(2)), float(match.group(3))
        if name == "Total":
            total = (number, size)
            break
        if name != "Fill cell":
            count, area = count + number, area + size
    if total is None or count == 0:
        raise FlowReportError("the cell type report has no total or no cells")
    design = re.findall(rf"Design area\s+({NUMBER})\s+um\^2\s+({NUMBER})% utilization", text)
    if not design:
        raise FlowReportError("the final log has no design area")
    reported, utilisation = float(design[-1][0]), float(design[-1][1])
    if abs(reported - area) > 0.01 * reported:
        raise FlowReportError(f"cells without fill sum to {area:.0f} um^2, the design area is {reported:.0f} um^2")
    return count, reported, utilisation


# ---------------------------------------------------------------- power

def total_power_mw(text):
    """Total of OpenSTA's report_power (W in the report, mW returned)."""
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})", text, re.M)
    if not rows:
        raise FlowReportError("the power report has no total row")
    internal, switching, leakage, total = (float(value) for value in rows[-1])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowReportError(f"the power report's total {total:g} W does not add up")
    return total * 1e3


def read_power_file(path=POWER_FILE):
    """The committed logic power (mW)."""
    values = re.findall(rf"^logic_power_mw\s*=\s*({NUMBER})\s*$", _read(path), re.M)
    if len(values) != 1:
        raise FlowReportError(f"{path} holds no single logic_power_mw line")
    return float(values[0])


def write_power_file(power_mw, source, path=POWER_FILE):
    Path(path).write_text(
        "# Generated by benches/flow.py --write from the routed logic at the typical corner; not edited by hand.\n"
        f"# {source}\n"
        f"logic_power_mw = {power_mw:.4f}\n")


def power_agrees(fresh_mw, committed_mw, tolerance=POWER_TOLERANCE):
    return abs(fresh_mw - committed_mw) <= tolerance * committed_mw


def supply_sum_mw(analog_watts, logic_mw):
    """Analog blocks (W each) and the logic (mW) in mW."""
    return sum(analog_watts.values()) * 1e3 + logic_mw


# ---------------------------------------------------------------- run

def figures(work):
    """Every figure of the flow bench from the reports of one run."""
    reports, logs = folders(work)
    setup, hold = worst_slacks(corner_slacks(_read(reports / "6_corners.rpt")))
    count, area, utilisation = cell_usage(_read(logs / "6_report.log"))
    route_log = _read(logs / "5_2_route.log")
    drc = route_violations(_read(reports / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(route_log, _read(reports / "drt_antennas.log"))
    return {
        "violations":       drc + antenna,
        "drc_violations":   drc,
        "antenna_nets":     antenna,
        "setup_slack_ns":   setup,
        "hold_slack_ns":    hold,
        "cells":            count,
        "cell_area_um2":    area,
        "utilisation_pct":  utilisation,
        "logic_power_mw":   total_power_mw(_read(reports / "6_power_typ.rpt")),
    }
