# ============================================================================
# test_line.py  line segment against its stated geometry
# ============================================================================
import math
import re
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "rtw_seg.spice"

# geometry of a segment (um)
WIDTH   = 30.0
SPACING = 20.0
LENGTH  = 1150.0

# Magic coefficients of metal7 (TopMetal2)
AREA       = 3.233      # aF/um2 to substrate
PERIMETER  = 31.175     # aF/um to substrate
SIDEWALL   = 227.323    # aF/um, divided by (spacing + OFFSET) in um
OFFSET     = 1.893

LIGHT      = 299792458.0
OXIDE      = 4.1

OLD_CELL = """.subckt rtw_seg a1 b1 a2 b2
L1 a1 na 0.87n m=1
L2 b1 nb 0.87n m=1
K1 L1 L2 0.5
R1 na a2 0.9 m=1
R2 nb b2 0.9 m=1
XC1 a1 b1 cparasitic C=47.5f
XC2 a2 b2 cparasitic C=47.5f
.ends
"""

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not found:
        raise ValueError(f"not a SPICE number: {text}")
    return float(found.group(1)) * SCALE[found.group(2)]


def segment(text):
    """Inductance, coupling, resistance and the capacitance to substrate and
    between the lines of one rtw_seg (both ends summed), from its netlist."""
    body = re.search(r"^\.subckt rtw_seg\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ValueError("no rtw_seg subcircuit")
    ports = body.group(1).splitlines()[0].split()
    inductors, coupling, resistors, to_substrate, between = [], [], [], 0.0, 0.0
    for line in body.group(1).splitlines()[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].upper()
        if kind == "L":
            inductors.append(number(fields[3]))
        elif kind == "K":
            coupling.append(float(fields[3]))
        elif kind == "R":
            resistors.append(number(fields[3]))
        elif kind == "X" and "cparasitic" in fields:
            value = number(next(field for field in fields if field.startswith("C="))[2:])
            nodes = set(fields[1:3])
            if "vss" in nodes:
                to_substrate += value
            else:
                between += value
        else:
            raise ValueError(f"unexpected line in rtw_seg: {line}")
    if len(inductors) != 2 or len(coupling) != 1 or len(resistors) != 2:
        raise ValueError("rtw_seg must hold two inductors, one coupling and two resistors")
    return dict(ports=ports, inductance=inductors[0], coupling=coupling[0], resistance=resistors[0],
                to_substrate=to_substrate / 2, between=between)


def velocities(cell, length=LENGTH):
    """Odd- and even-mode phase velocity of the bare segment (m/s). A cell
    without capacitance to substrate has no even mode to bound."""
    odd = cell["inductance"] * (1 - cell["coupling"]) * (cell["to_substrate"] + 2 * cell["between"])
    even = cell["inductance"] * (1 + cell["coupling"]) * cell["to_substrate"]
    return length * 1e-6 / math.sqrt(odd), (length * 1e-6 / math.sqrt(even) if even else math.inf)


@pytest.fixture(scope="module")
def built():
    return segment(NETLIST.read_text())


# ---------------------------------------------------------------- built cell
def test_cell_has_a_substrate_port(built):
    assert built["ports"] == ["a1", "b1", "a2", "b2", "vss"]


def test_capacitance_to_substrate_within_the_coefficients(built):
    per_mm = built["to_substrate"] / (LENGTH / 1000) / 1e-15
    shielded = AREA * WIDTH + PERIMETER          # inner edge hidden by the other strip
    open_edges = AREA * WIDTH + 2 * PERIMETER
    assert shielded <= per_mm <= open_edges


def test_capacitance_between_the_lines_from_the_sidewall(built):
    per_mm = built["between"] / (LENGTH / 1000) / 1e-15
    expected = SIDEWALL * 1000 / (SPACING + OFFSET) / 1000
    assert per_mm == pytest.approx(expected, rel=0.01)


def test_bare_line_within_the_oxide_bound(built):
    bound = LIGHT / math.sqrt(OXIDE)
    odd, even = velocities(built)
    assert odd >= bound and even >= bound
    assert odd < 1.05 * bound


def test_resistance_is_the_strip_at_ac(built):
    dc = 0.011 * LENGTH / WIDTH
    assert 1.2 * dc < built["resistance"] < 2.5 * dc


def test_resistance_follows_temperature():
    text = NETLIST.read_text()
    found = re.findall(r"^R\S* \S+ \S+ \S+ tc1=(\S+)", text, re.M)
    assert len(found) == 2 and all(2e-3 < float(value) < 5e-3 for value in found)


# ---------------------------------------------------------------- known answers
def test_old_tuned_cell_breaks_the_oxide_bound():
    cell = segment(OLD_CELL)
    odd, _ = velocities(cell, length=800.0)
    assert odd / LIGHT == pytest.approx(0.293, abs=0.005)
    assert odd < LIGHT / math.sqrt(OXIDE)


def test_doubled_capacitance_is_caught(built):
    heavy = dict(built, to_substrate=2 * built["to_substrate"], between=2 * built["between"])
    assert velocities(heavy)[0] < LIGHT / math.sqrt(OXIDE)


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        segment(".subckt rtw_seg a1 b1 a2 b2 vss\nL1 a1 na 0.361n\n.ends\n")
    with pytest.raises(ValueError):
        segment("* no cell here\n")
