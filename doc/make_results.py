# ============================================================================
# make_results.py  results and open items of the datasheet
# ============================================================================
"""Usage: build/venv/bin/python doc/make_results.py --run NAME [--commit HASH] REPORT_FOLDER [REPORT_FOLDER ...]

Each REPORT_FOLDER is what `signoff run` leaves in build/signoff/CONFIG: its
report.json and spec/values.csv. The rows come from signoff/CONFIG.toml, so a
row that the run left out is still listed. The output, doc/results.rst by
default, holds the results first and the open items of signoff/pending after
the comment line ".. open items", so the datasheet includes it twice."""
import argparse
import csv
import fnmatch
import json
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
OPEN_MARK = ".. open items"
NO_BENCH  = "there is no [[bench]] named"
MINUS     = "\u2212"

# ---------------------------------------------------------------- sources
# A bench that simulates transistors names every drawn cell that it holds as
# extracted; the others are named here.
BENCH_SOURCE = {
    "model": "model",
    "noise": "model estimate",
    "logic": "RTL with the model loop",
    "flow":  "routed logic",
}
ROW_SOURCE = {
    "lock_settle_typical": "schematic pump, fitted oscillator",
    "lock_settle":         "schematic pump, fitted oscillator",
    "model_settle":        "model against schematic",
    "model_peak":          "model against schematic",
}
ESTIMATE_NOTE = ("Figures whose source is a model estimate come from impulse sensitivity and device noise (.noise), "
                 "because ngspice has no periodic noise analysis and its devices are silent in transient. "
                 "They are not a simulated random jitter.")


class ResultsError(Exception):
    pass


@dataclass
class Row:
    config: str
    name: str
    locked: bool
    limit: str
    bench: str
    source: str
    stretch: bool
    cells: dict = field(default_factory=dict)
    state: str = ""
    key: str = ""
    outcome: str = ""


# ---------------------------------------------------------------- inputs
def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ResultsError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path} can't be read: {error}") from None


def load_config(path, root):
    """The configuration with its includes, each row marked locked when it comes from an included file."""
    own = load_toml(path)
    includes = own.get("include", [])
    if isinstance(includes, str):
        includes = [includes]

    merged = {"corner": [], "spec": [], "bench": [], "cell": [], "library": {}}
    for include in includes:
        part = load_config(root / include, root)
        for spec in part["spec"]:
            spec["_locked"] = True
        for key in ("corner", "spec", "bench", "cell"):
            merged[key] += part[key]
        merged["library"].update(part["library"])
    for spec in own.get("spec", []):
        spec.setdefault("_locked", False)
    for key in ("corner", "spec", "bench", "cell"):
        merged[key] += own.get(key, [])
    merged["library"].update(own.get("library", {}))
    return merged


def read_report(folder):
    folder = Path(folder)
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ResultsError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path} can't be read: {error}") from None

    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ResultsError(f"{path} has no spec section")
    if not report.get("name"):
        raise ResultsError(f"{path} names no configuration")
    return report, read_values(folder / "spec" / "values.csv")


def read_values(path):
    """Every figure of the run as {row: [(corner, condition, value)]}."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not {"row", "where", "value"} <= set(reader.fieldnames or []):
                raise ResultsError(f"{path} lacks the columns row, where and value")
            for number, line in enumerate(reader, start=2):
                try:
                    value = float(line["value"])
                    corner, _, condition = line["where"].strip().partition(" ")
                except (TypeError, ValueError):
                    raise ResultsError(f"{path} line {number} can't be read") from None
                if not corner:
                    raise ResultsError(f"{path} line {number} names no corner")
                values.setdefault(line["row"], []).append((corner, condition, value))
    except FileNotFoundError:
        raise ResultsError(f"{path} is missing") from None
    return values


def read_pending(path):
    """The open list as [(group title, [(key, reason)])], in its own order."""
    groups = [("entries", [])]
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ResultsError(f"{path} is missing") from None

    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("#"):
            title = re.match(r"#\s*-{4,}\s*(.+)", stripped)
            if title:
                groups.append((title.group(1).strip(), []))
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2:
            raise ResultsError(f"{path} line {number} has a key and no reason")
        groups[-1][1].append((parts[0], parts[1].strip()))
    return [group for group in groups if group[1]]


# ---------------------------------------------------------------- numbers
def number(value):
    if value == int(value) and abs(value) < 1e6:
        text = str(int(value))
    else:
        text = f"{value:.4g}"
    return text.replace("-", MINUS)


def unit_text(unit):
    return {"deg": "°", "us": "µs", "ratio": ""}.get(unit, unit)


def span(low, high):
    joint = " to " if low < 0 or high < 0 else "–"
    return f"{number(low)}{joint}{number(high)}"


def limit_text(spec):
    unit = unit_text(spec.get("unit", ""))
    low, high = spec.get("min"), spec.get("max")
    if "=" in unit:
        suffix = f" ({unit})"
    elif unit in ("°", "%"):
        suffix = unit
    else:
        suffix = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{span(low, high)}{suffix}"
    if low is not None:
        return f"≥ {number(low)}{suffix}"
    if high is not None:
        return f"≤ {number(high)}{suffix}"
    raise ResultsError(f"row {spec.get('name')} has no limit")


def condition_text(condition):
    words = []
    for item in condition.split():
        key, _, value = item.partition("=")
        value = value.replace("-", MINUS)
        words.append({"temp": f"{value} °C", "vdd": f"{value} V"}.get(key, item))
    return " and ".join(words)


def worst(values, low, high):
    """The value that sits nearest its limit, or the range where the limit is two-sided."""
    if not values:
        raise ResultsError("no value to judge")
    if low is not None and high is not None:
        return min(values), max(values)
    if high is not None:
        return (max(values),)
    return (min(values),)


def outside(value, low, high):
    return (low is not None and value < low) or (high is not None and value > high)


SAMPLES = "samples"


def corner_cell(entries, low, high):
    """Text of one corner's cell, the worst of each condition, and whether any value misses."""
    # mismatch samples of a corner are judged together, by their worst
    by_condition, samples = {}, set()
    for condition, value in entries:
        if re.fullmatch(r"sample \d+", condition):
            samples.add(condition)
            condition = SAMPLES
        by_condition.setdefault(condition, []).append(value)

    parts, missed = [], False
    for condition, values in by_condition.items():
        figures = worst(values, low, high)
        missed |= any(outside(value, low, high) for value in figures)
        text = span(*figures) if len(set(figures)) > 1 else number(figures[0])
        if any(outside(value, low, high) for value in figures):
            text = f"**{text}**"
        if condition == SAMPLES:
            parts.append(f"{text} over {len(samples)} samples")
        else:
            parts.append(f"{text} at {condition_text(condition)}" if condition else text)
    return ", ".join(parts), missed


# ---------------------------------------------------------------- rows
def source_of(spec, bench, config):
    if spec["name"] in ROW_SOURCE:
        return ROW_SOURCE[spec["name"]]
    if bench in BENCH_SOURCE:
        return BENCH_SOURCE[bench]
    drawn = {cell["name"] for cell in config["cell"] if cell.get("layout")}
    if config["library"].get("layout"):
        drawn |= set(config["library"].get("cells", []))
    cells = spec_cells(spec, bench, config)
    held = [cell for cell in cells if cell in drawn]
    if held and set(held) == set(cells):
        return "extracted layout"
    if held:
        return f"schematic, {', '.join(held)} extracted"
    return "schematic"


def spec_cells(spec, bench, config):
    if spec.get("cell"):
        return [spec["cell"]]
    for entry in config["bench"]:
        if entry["name"] == bench:
            cells = entry.get("cell", [])
            return [cells] if isinstance(cells, str) else list(cells)
    return []


def pending_key(pending, config_name, row_name):
    target = f"{config_name}:spec:{row_name}"
    for _, entries in pending:
        for key, _ in entries:
            if key == f"{config_name}:spec" or fnmatch.fnmatchcase(target, key):
                return key
    return ""


def stretch_noted(report, name):
    for note in report["checks"]["spec"].get("notes", []):
        if note.startswith(f"stretch row {name},"):
            return True
    return f"spec.{name}" in report.get("figures", {})


def judge(config_name, config, report, values, pending):
    corners = [corner["name"] for corner in config["corner"]]
    if not corners:
        raise ResultsError(f"configuration {config_name} has no corner")
    benches = {entry["name"] for entry in config["bench"]}
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    rows = []

    for spec in config["spec"]:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        low, high = spec.get("min"), spec.get("max")
        row = Row(config_name, name, spec["_locked"], limit_text(spec), bench,
                  source_of(spec, bench, config), bool(spec.get("stretch")))
        row.key = pending_key(pending, config_name, name)
        applies = spec.get("corners", corners)
        item = items.get(name)

        built = bench in benches and not (item and item.get("text", "").startswith(NO_BENCH))
        ran = item is not None or (row.stretch and stretch_noted(report, name))
        if not built or not ran:
            row.outcome = "not built" if not built else "not run"
            row.cells = {corner: row.outcome for corner in applies}
            row.state = row.outcome + (f", open as ``{row.key}``" if row.key else "")
            rows.append(row)
            continue

        missed = False
        for corner in applies:
            entries = [(condition, value) for where, condition, value in values.get(name, []) if where == corner]
            if entries:
                row.cells[corner], corner_missed = corner_cell(entries, low, high)
                missed |= corner_missed
            else:
                row.cells[corner] = "not run"

        silent = all(row.cells[corner] == "not run" for corner in applies)
        if silent and (row.stretch or item["status"] != "pass"):
            row.outcome = "not run"
            row.state = row.outcome + (f", open as ``{row.key}``" if row.key else "")
        elif row.stretch:
            row.outcome = "stretch, missed" if missed else "stretch, met"
            row.state = row.outcome
        elif item["status"] == "pass":
            if missed:
                raise ResultsError(f"{config_name} row {name} passed with a value outside its limit")
            if "not run" in row.cells.values():
                raise ResultsError(f"{config_name} row {name} passed with a corner that has no value")
            row.outcome = "met"
            row.state = "met"
        else:
            row.outcome = "unmet"
            row.state = f"unmet, open as ``{row.key}``" if row.key else "unmet, not on the open list"
        rows.append(row)
    return rows, corners


# ---------------------------------------------------------------- text
def escape(text):
    text = re.sub(r"([*`|\\])", r"\\\1", text)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def simple_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        out.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    out.append(rule)
    return out


def results_table(rows, corners):
    header = ["Row", "Limit"] + corners + ["Bench", "Source", "State"]
    lines = []
    for row in rows:
        name = f"{row.name} ({row.config})" if row.config != rows[0].config else row.name
        lines.append([name, row.limit] + [row.cells.get(corner, "") for corner in corners]
                     + [row.bench, row.source, row.state])
    return simple_table(header, lines)


def key_list(rows):
    return ", ".join(f"``{row.name}``" for row in rows)


def render(run, commit, reports, pending, pending_path):
    where = f"run {run}" + (f" (commit {commit})" if commit else "")
    names = [name for name, *_ in reports]
    out = [f".. Generated by doc/make_results.py from {where} and {pending_path}. Do not edit by hand.", ""]

    every, corners = [], []
    for name, report, rows, config_corners in reports:
        every += rows
        corners += [corner for corner in config_corners if corner not in corners]

    verdicts = [f"``{name}`` ended SIGNOFF {report['verdict']}" if report.get("verdict")
                else f"``{name}`` gave no verdict" for name, report, *_ in reports]
    verdicts = ", ".join(verdicts[:-1]) + " and " + verdicts[-1] if len(verdicts) > 1 else verdicts[0]
    out += [f"The tables below are generated by ``doc/make_results.py`` from the sign-off reports of {where}, "
            f"in which {verdicts}. Each figure is the worst over the row's values at that corner, or their range "
            f"where the limit is two-sided, and a figure in bold misses its limit."]
    if len(names) > 1:
        out[-1] += (f" A row named with its configuration in parentheses belongs to that configuration and not "
                    f"to ``{names[0]}``.")
    out.append("")
    if any(row.source == "model estimate" for row in every):
        out += [ESTIMATE_NOTE, ""]

    locked = [row for row in every if row.locked]
    own = [row for row in every if not row.locked]
    out += ["The rows of the specification are listed below.", ""]
    out += results_table(locked, corners) + [""]
    if own:
        out += ["The rows that the project adds to the specification are listed below.", ""]
        out += results_table(own, corners) + [""]

    out += [OPEN_MARK, ""]
    unmet = [row for row in every if row.outcome == "unmet"]
    absent = [row for row in every if row.outcome in ("not built", "not run")]
    if unmet:
        out += [f"In {where} these rows are unmet: {key_list(unmet)}.", ""]
    if absent:
        out += [f"In {where} these rows have no figure, because their bench is not built or did not run: "
                f"{key_list(absent)}.", ""]
    if not unmet and not absent:
        out += [f"In {where} every row has its figure and every binding row is met.", ""]

    stale = [row for row in every if row.key and row.outcome in ("met", "stretch, met")]
    loose = [row for row in every if not row.key and row.outcome in ("unmet", "not built", "not run")]
    if stale:
        out += [f"These rows stand in ``signoff/pending`` but were met in {where}, so their entries can leave "
                f"the list: {key_list(stale)}.", ""]
    if loose:
        out += [f"These rows have no entry in ``signoff/pending``: {key_list(loose)}.", ""]

    for title, entries in pending:
        out += [f"The following entries of ``signoff/pending`` are {title}.", "",
                ".. list-table::", "   :header-rows: 1", "   :widths: 25 75", "",
                "   * - Key", "     - Reason"]
        for key, reason in entries:
            out += [f"   * - ``{key}``", f"     - {escape(reason)}"]
        out.append("")
    return "\n".join(out).rstrip() + "\n"


# ---------------------------------------------------------------- main
def build(folders, run, commit=None, pending_path=None, root=ROOT):
    root = Path(root)
    pending_path = Path(pending_path) if pending_path else root / "signoff" / "pending"
    pending = read_pending(pending_path)
    if not folders:
        raise ResultsError("no report folder given")

    reports = []
    for folder in folders:
        report, values = read_report(folder)
        name = report["name"]
        config = load_config(root / "signoff" / f"{name}.toml", root)
        rows, corners = judge(name, config, report, values, pending)
        reports.append((name, report, rows, corners))

    shown = pending_path.relative_to(root) if pending_path.is_relative_to(root) else pending_path
    return render(run, commit, reports, pending, shown)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's results from a sign-off run.")
    parser.add_argument("folders", nargs="+", help="report folders, such as build/signoff/pll")
    parser.add_argument("--run", required=True, help="name of the run, such as C13")
    parser.add_argument("--commit", help="commit that the run checked out")
    parser.add_argument("--pending", help="open list (default signoff/pending)")
    parser.add_argument("--root", default=str(ROOT), help="project root holding signoff/")
    parser.add_argument("--output", default=str(ROOT / "doc" / "results.rst"))
    arguments = parser.parse_args(argv)

    try:
        text = build(arguments.folders, arguments.run, arguments.commit, arguments.pending, arguments.root)
    except ResultsError as error:
        print(f"make_results: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
