# ============================================================================
# test_startup.py  time to full swing of a kick start
# ============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllsim import startup
from pllsim.measure import MeasurementError

FREQUENCY = 3.6e9


def ramp(rise, full=1.0, stop=12e-9, start=50e-12):
    """A sine whose amplitude climbs linearly from start for rise seconds, then holds."""
    time = np.arange(0.0, stop, 2e-12)
    amplitude = full * np.clip((time - start) / rise, 0.0, 1.0)
    return time, amplitude * np.sin(2 * np.pi * FREQUENCY * time)


@pytest.mark.parametrize("rise", [3e-9, 6e-9])
def test_time_to_full_swing(rise):
    time, difference = ramp(rise)
    start, full = startup.time_to_swing(time, difference, 1.2)
    assert full == pytest.approx(1.0, rel=0.01)
    assert start == pytest.approx(0.9 * rise, abs=0.3e-9)


def test_slower_start_reads_longer():
    fast = startup.time_to_swing(*ramp(2e-9), 1.2)[0]
    slow = startup.time_to_swing(*ramp(5e-9), 1.2)[0]
    assert slow - fast == pytest.approx(0.9 * 3e-9, abs=0.3e-9)


def test_decaying_kick_is_no_start():
    time = np.arange(0.0, 12e-9, 2e-12)
    difference = 0.3 * np.exp(-time / 1e-9) * np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(MeasurementError):
        startup.time_to_swing(time, difference, 1.2)


def test_swing_still_growing_fails():
    time, difference = ramp(11e-9)
    with pytest.raises(MeasurementError):
        startup.time_to_swing(time, difference, 1.2)


def test_garbled_waveforms():
    time, difference = ramp(3e-9)
    with pytest.raises(MeasurementError):
        startup.time_to_swing(time, difference[:-1], 1.2)
    broken = difference.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        startup.time_to_swing(time, broken, 1.2)
    with pytest.raises(MeasurementError):
        startup.time_to_swing(time[::-1], difference, 1.2)


# ---------------------------------------------------------------- bench figures

def bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "startup.py"
    spec = importlib.util.spec_from_file_location("startup_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("order", [1, -1])
def test_bench_judges_the_slowest_level(order):
    levels = [0.3, 0.6, 0.9][::order]
    starts = [(4.1e-9, 0.50, 45.0), (5.7e-9, 0.48, 44.8), (3.2e-9, 0.52, 45.2)][::order]
    lines = {name: value for name, value, _ in bench().figures(levels, starts)}
    assert lines["start_ns"] == pytest.approx(5.7)
    assert lines["start_600mv_ns"] == pytest.approx(5.7) and lines["start_300mv_ns"] == pytest.approx(4.1)


def test_bench_prints_every_rotation():
    starts = [(4.1e-9, 0.5, 45.0), (5.7e-9, 0.5, 315.0), (3.2e-9, 0.5, 45.2)]
    rotations = [value for name, value, _ in bench().figures([0.3, 0.6, 0.9], starts) if name == "rotation_deg"]
    assert rotations == [45.0, 315.0, 45.2]


def test_bench_needs_a_start_for_each_level():
    with pytest.raises(ValueError):
        bench().figures([0.3, 0.6, 0.9], [(4.1e-9, 0.5, 45.0)])
    with pytest.raises(ValueError):
        bench().figures([], [])
