# ============================================================================
# test_model_bench.py  lock points that the drift moves the loop to
# ============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllsim import blocks

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def point(target, code=4, centre=3.6e9, gain=300e6):
    coefficients = (0.0, gain, centre - 0.6 * gain)
    vlock = 0.6 + (target - centre) / gain
    return blocks.LockPoint(code, target, vlock, gain, coefficients)


def test_drift_moves_the_lock_both_ways(bench):
    moved, outside = bench.drifted_points([point(3.6e9)], {4: 50e6}, 0.3, 0.9)
    assert outside == []
    places = {sign: moved_point.vlock for sign, moved_point in moved}
    # hot runs 50 MHz above a cold calibration, so the loop lowers VCTRL; cold runs below a hot one
    assert places[1] == pytest.approx(0.6 - 50e6 / 300e6, abs=1e-5)
    assert places[-1] == pytest.approx(0.6 + 50e6 / 300e6, abs=1e-5)
    assert all(moved_point.kvco == pytest.approx(300e6) for _, moved_point in moved)


def test_drift_past_the_window_is_listed(bench):
    moved, outside = bench.drifted_points([point(3.6e9 - 75e6)], {4: 30e6}, 0.3, 0.9)
    assert [sign for _, sign in outside] == [1]
    assert [sign for sign, _ in moved] == [-1] and moved[0][1].vlock == pytest.approx(0.45, abs=1e-5)
    moved, outside = bench.drifted_points([point(3.6e9)], {4: 200e6}, 0.3, 0.9)
    assert moved == [] and len(outside) == 2


def test_drift_of_an_unmeasured_band_fails(bench):
    with pytest.raises(KeyError):
        bench.drifted_points([point(3.6e9, code=5)], {4: 50e6}, 0.3, 0.9)
