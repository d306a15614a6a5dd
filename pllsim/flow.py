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


# ---------------------------------------------------------------- locked activity

TIME_UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


def _vcd_header(text):
    """Time unit (ns), {id: [(path, msb, lsb)]}, the ids of parameters and other variables
    that are not signals, and the offset where the values start."""
    scale = None
    variables, others = {}, set()
    scopes = []
    tokens = re.finditer(r"\$(\w+)(.*?)\$end", text, re.S)
    for token in tokens:
        keyword, body = token.group(1), token.group(2).split()
        if keyword == "timescale":
            match = re.fullmatch(r"(\d+)\s*(s|ms|us|ns|ps|fs)", "".join(body))
            if not match:
                raise FlowReportError(f"unread VCD timescale: {' '.join(body)}")
            scale = int(match.group(1)) * TIME_UNITS[match.group(2)]
        elif keyword == "scope":
            if len(body) != 2:
                raise FlowReportError(f"unread VCD scope: {' '.join(body)}")
            scopes.append(body[1])
        elif keyword == "upscope":
            if not scopes:
                raise FlowReportError("VCD upscope without a scope")
            scopes.pop()
        elif keyword == "var" and len(body) > 2 and body[0] not in ("wire", "reg", "logic"):
            others.add(body[2])
        elif keyword == "var":
            if len(body) not in (4, 5):
                raise FlowReportError(f"unread VCD variable: {' '.join(body)}")
            width, code, name = int(body[1]), body[2], body[3]
            msb, lsb = None, None
            if len(body) == 5:
                bounds = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", body[4])
                if not bounds:
                    raise FlowReportError(f"unread VCD range: {body[4]}")
                msb = int(bounds.group(1))
                lsb = int(bounds.group(2)) if bounds.group(2) is not None else msb
                if abs(msb - lsb) + 1 != width:
                    raise FlowReportError(f"VCD variable {name} has width {width} and range {body[4]}")
            elif width != 1:
                raise FlowReportError(f"VCD variable {name} has width {width} and no range")
            variables.setdefault(code, []).append((".".join(scopes + [name]), msb, lsb))
        elif keyword == "enddefinitions":
            if scale is None or not variables:
                raise FlowReportError("the VCD header has no timescale or no variables")
            return scale, variables, others, token.end()
    raise FlowReportError("the VCD has no end of definitions")


def vcd_activity(text, start_ns, stop_ns, scope):
    """{bit: (transitions per ns, share of time high)} over start_ns to stop_ns for every
    variable under scope, named from there with bit indices ('detector.ref_count[3]').
    An unknown value inside the window or a window with no values fails."""
    if not stop_ns > start_ns:
        raise FlowReportError(f"empty activity window {start_ns} to {stop_ns} ns")
    scale, variables, others, offset = _vcd_header(text)
    prefix = scope + "."
    start, stop = round(start_ns / scale), round(stop_ns / scale)
    values, changes = {}, []
    time = None
    tokens = iter(text[offset:].split())
    for token in tokens:
        if token[0] == "#":
            time = int(token[1:])
        elif token == "$comment":
            for token in tokens:
                if token == "$end":
                    break
        elif token[0] == "$":
            continue
        elif token[0] in "bB":
            code = next(tokens, None)
            if code is None:
                raise FlowReportError(f"VCD vector value {token} has no variable")
            if code not in others:
                changes.append((time, code, token[1:].lower()))
        elif token[0] in "01xzXZ" and len(token) > 1:
            if token[1:] not in others:
                changes.append((time, token[1:], token[0].lower()))
        else:
            raise FlowReportError(f"unread VCD value: {token}")
    if not changes or changes[0][0] is None or changes[0][0] > start:
        raise FlowReportError(f"the VCD holds no values at {start_ns} ns")

    def bits(code, value):
        width = max(abs(msb - lsb) + 1 if msb is not None else 1 for _, msb, lsb in variables[code])
        return value.rjust(width, "0" if value[0] in "01" else value[0])[-width:]

    toggles, high, last = {}, {}, {}
    for time, code, value in changes:
        if time > stop:
            break
        if code not in variables:
            raise FlowReportError(f"VCD value for an undeclared variable {code}")
        value = bits(code, value)
        time = max(time, start)
        old = values.get(code)
        if old is not None:
            span = time - last[code]
            if span > 0 and any(bit not in "01" for bit in old):
                raise FlowReportError(f"unknown value of {variables[code][0][0]} at {last[code] * scale} ns")
            high[code] = [h + span * (bit == "1") for h, bit in zip(high[code], old)]
            toggles[code] = [n + (a != b and time > start) for n, a, b in zip(toggles[code], old, value)]
        else:
            high[code], toggles[code] = [0.0] * len(value), [0] * len(value)
        values[code], last[code] = value, time
    window = stop - start
    window_ns = window * scale
    activity = {}
    for code, old in values.items():
        span = stop - last[code]
        if span > 0 and any(bit not in "01" for bit in old):
            raise FlowReportError(f"unknown value of {variables[code][0][0]} at {last[code] * scale} ns")
        high[code] = [h + span * (bit == "1") for h, bit in zip(high[code], old)]
        for path, msb, lsb in variables[code]:
            if not path.startswith(prefix):
                continue
            name = path[len(prefix):]
            if msb is None:
                activity[name] = (toggles[code][-1] / window_ns, high[code][-1] / window)
                continue
            step = 1 if msb >= lsb else -1
            for position, index in enumerate(range(msb, lsb - step, -step)):
                activity[f"{name}[{index}]"] = (toggles[code][position] / window_ns,
                                                high[code][position] / window)
    if not activity:
        raise FlowReportError(f"the VCD has no variable under {scope}")
    return activity


def activity_window(output):
    """Start and stop (ns) of the locked window from the output of lock_activity_tb."""
    rows = re.findall(rf"^lock_activity window_ns ({NUMBER}) ({NUMBER})\s*$", output, re.M)
    if len(rows) != 1:
        lines = [line for line in output.splitlines() if line.startswith("lock_activity")]
        raise FlowReportError("the locked simulation gave no single window: " + ("; ".join(lines) or "no output"))
    return float(rows[0][0]), float(rows[0][1])


def widths(activity):
    """{register name: bit count} of the bits in an activity table."""
    counts = {}
    for name in activity:
        base = re.sub(r"\[\d+\]$", "", name)
        counts[base] = counts.get(base, 0) + 1
    return counts


def write_activity_tcl(activity, window, source, path):
    """The locked activity as Tcl dicts for flow/power.tcl: lock_bits holds the transitions per
    ns and the share high of each bit, lock_widths the bit count of each register."""
    lines = [f"# Generated by benches/flow.py from {source}; not edited by hand.",
             f"set lock_window_ns {{{window[0]:.1f} {window[1]:.1f}}}",
             "set lock_bits {"]
    lines += [f"    {{{name}}} {{{density:.6g} {duty:.6g}}}" for name, (density, duty) in sorted(activity.items())]
    lines += ["}", "set lock_widths {"]
    lines += [f"    {{{name}}} {count}" for name, count in sorted(widths(activity).items())]
    lines += ["}"]
    Path(path).write_text("\n".join(lines) + "\n")


def activity_counts(text):
    """Registers annotated from the locked simulation and registers left to propagation,
    from the header of the power report."""
    found = {}
    for key in ("registers_annotated", "registers_propagated"):
        rows = re.findall(rf"^{key}\s+(\d+)\s*$", text, re.M)
        if len(rows) != 1:
            raise FlowReportError(f"the power report has no single {key} line")
        found[key] = int(rows[0])
    if found["registers_annotated"] == 0:
        raise FlowReportError("the power report annotates no register from the locked simulation")
    return found["registers_annotated"], found["registers_propagated"]


# ---------------------------------------------------------------- run

def figures(work):
    """Every figure of the flow bench from the reports of one run."""
    reports, logs = folders(work)
    setup, hold = worst_slacks(corner_slacks(_read(reports / "6_corners.rpt")))
    count, area, utilisation = cell_usage(_read(logs / "6_report.log"))
    route_log = _read(logs / "5_2_route.log")
    drc = route_violations(_read(reports / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(route_log, _read(reports / "drt_antennas.log"))
    power = _read(reports / "6_power_typ.rpt")
    annotated, propagated = activity_counts(power)
    return {
        "violations":       drc + antenna,
        "drc_violations":   drc,
        "antenna_nets":     antenna,
        "setup_slack_ns":   setup,
        "hold_slack_ns":    hold,
        "cells":            count,
        "cell_area_um2":    area,
        "utilisation_pct":  utilisation,
        "logic_power_mw":   total_power_mw(power),
        "registers_locked": annotated,
        "registers_propagated": propagated,
    }
