# ============================================================================
# test_model_pump.py  pump current of the model loop decks
# ============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from pllsim import logicloop, model, ngspice

ROOT = Path(__file__).resolve().parent.parent

# measured pump currents at code 1 (slow, fast) and one at code 3
MEASURED = [(41.7e-6, 1), (60.6e-6, 1), (97.0e-6, 3)]


def _table():
    vctrl = np.array([0.3, 0.6, 0.9])
    rows = [[3.9e9 - 40e6 * band + 140e6 * (v - 0.6) for v in vctrl] for band in range(logicloop.BANDS)]
    return logicloop.BandTable(vctrl, np.array(rows))


def _bias_line(text):
    lines = [line for line in text.splitlines() if line.startswith("xbias ")]
    assert len(lines) == 1, "a deck has exactly one pump bias"
    return lines[0]


def _model_code(text):
    levels = dict(re.findall(r"^vcode(\d) code\d 0 (\S+)$", text, re.M))
    assert sorted(levels) == ["0", "1", "2"]
    return sum(1 << int(bit) for bit, level in levels.items() if level != "0")


def _logic_code(text):
    found = re.findall(r'"\+pump=(\d+)"', text)
    assert len(found) == 1
    return int(found[0])


def pumped(bias_line, code, folder, vdd=1.2):
    """Current (A) that the deck's bias and the behavioural pump source with UP held high."""
    bias = re.sub(r"^xbias \S+", "xbias en", bias_line)
    levels = [vdd * ((code >> bit) & 1) for bit in (2, 1, 0)]
    circuit = [f"* pump current of a model deck", f".param vdd={vdd}", ngspice.include(model.BEHAVIOURAL),
               "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vup up 0 {vdd}", "vdn dn 0 0", f"vout out 0 {vdd / 2}",
               *[f"vcode{2 - index} code{2 - index} 0 {level}" for index, level in enumerate(levels)],
               bias, "xcp up dn en out ibias code2 code1 code0 vdd 0 cp_model bleed=0",
               ".control", "set num_threads=1",
               *[f"pre_osdi {ngspice.command_path(model.OSDI / f'{name}.osdi')}" for name in ("cp", "cp_bias")],
               "op", "let pumped = i(vout)", "print pumped", ".endc", ".end", ""]
    log = ngspice.run("\n".join(circuit), folder, "pumped")
    return ngspice.values(log)["pumped"]


@pytest.mark.parametrize("icp, code", MEASURED)
def test_behavioural_loop_pumps_the_measured_current(tmp_path, icp, code):
    text, _ = model.deck(model.Loop(icp=icp, code=code))
    assert _model_code(text) == code
    assert pumped(_bias_line(text), code, tmp_path) == pytest.approx(icp, rel=0.01)


@pytest.mark.parametrize("icp, code", MEASURED)
def test_logic_loop_pumps_the_measured_current(tmp_path, icp, code):
    text = logicloop.deck(logicloop.Case(_table(), 28.8, icp=icp, code=code))
    assert _logic_code(text) == code
    assert pumped(_bias_line(text), code, tmp_path) == pytest.approx(icp, rel=0.01)


def test_a_fixed_bias_would_fail(tmp_path):
    # 25 uA of bias at code 1 pumps 50 uA whatever the corner measured
    assert pumped("xbias en ibias vdd 0 cp_bias_model current=25e-6", 1, tmp_path) != pytest.approx(41.7e-6, rel=0.01)


@pytest.mark.parametrize("code", [-1, 8, 1.5])
def test_logic_case_refuses_a_bad_code(code):
    with pytest.raises(logicloop.LoopError):
        logicloop.deck(logicloop.Case(_table(), 28.8, code=code))
