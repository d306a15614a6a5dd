# ============================================================================
# test_pump.py  known answers of the pump current split
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from pllsim import ngspice, pump
from pllsim.ngspice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"


def table(state):
    return ngspice.read_table(CASES / f"pump_{state}.txt")


# ---------------------------------------------------------------- split

def test_split_gives_source_sink_and_bleed():
    currents = pump.split(table("up"), table("down"), table("off"))
    assert currents["vctrl"] == pytest.approx([0.3, 0.6, 0.9])
    assert currents["up"] == pytest.approx([100e-6, 102e-6, 98e-6], rel=1e-9)
    assert currents["down"] == pytest.approx([97e-6, 100e-6, 104e-6], rel=1e-9)
    assert currents["bleed"] == pytest.approx([5.0e-6, 5.0e-6, 5.2e-6], rel=1e-9)


def test_split_rejects_swapped_states():
    with pytest.raises(SimulationError, match="not positive"):
        pump.split(table("down"), table("up"), table("off"))


def test_split_rejects_sweeps_on_other_axes():
    shifted = table("up")
    shifted["v-sweep"] = shifted["v-sweep"] + 0.05
    with pytest.raises(SimulationError, match="axis"):
        pump.split(shifted, table("down"), table("off"))


def test_garbled_and_missing_tables_fail():
    with pytest.raises(SimulationError):
        ngspice.read_table(CASES / "pump_garbled.txt")
    with pytest.raises(SimulationError):
        ngspice.read_table(CASES / "pump_absent.txt")


# ---------------------------------------------------------------- mismatch

def test_mismatch_picks_the_largest_in_either_order():
    currents = pump.split(table("up"), table("down"), table("off"))
    assert pump.mismatch(currents) == pytest.approx(-6 / 101, rel=1e-9)
    swapped = dict(currents, up=currents["down"], down=currents["up"])
    assert pump.mismatch(swapped) == pytest.approx(6 / 101, rel=1e-9)
    reversed_axis = {name: np.flip(values) for name, values in currents.items()}
    assert pump.mismatch(reversed_axis) == pytest.approx(-6 / 101, rel=1e-9)


# ---------------------------------------------------------------- runs

def test_runs_refuse_without_signoff(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SimulationError):
        pump.currents(3, tmp_path)
    with pytest.raises(SimulationError):
        pump.preset(tmp_path)
    assert not any(tmp_path.iterdir())


def test_code_out_of_range():
    with pytest.raises(ValueError):
        pump.currents(8)


# ---------------------------------------------------------------- preset taps
def preset_from(monkeypatch, log):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(pump, "_deck", lambda *args: "")
    monkeypatch.setattr(pump.ngspice, "run", lambda *args, **kwargs: log)
    return pump.preset("unused")


def test_preset_reads_each_tap(monkeypatch):
    log = "preset_low = 3.214200e-01\npreset_mid = 6.011640e-01\npreset_high = 8.791440e-01\n"
    assert preset_from(monkeypatch, log) == pytest.approx({"low": 0.32142, "mid": 0.601164, "high": 0.879144})


@pytest.mark.parametrize("log", [
    "preset_low = 8.79e-01\npreset_mid = 6.01e-01\npreset_high = 3.21e-01\n",
    "preset_low = 3.21e-01\npreset_high = 8.79e-01\n",
    "preset_low = 3.21e-01\npreset_mid = nan\npreset_high = 8.79e-01\n",
])
def test_preset_out_of_order_or_missing_raises(monkeypatch, log):
    with pytest.raises(SimulationError):
        preset_from(monkeypatch, log)
