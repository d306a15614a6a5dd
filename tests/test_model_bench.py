# ============================================================================
# test_model_bench.py  lock points that the drift moves the loop to
# ============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllsim import blocks, logicloop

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


# ---------------------------------------------------------------- end-band recount
def linear_table(top=3.75e9, step=30e6, gain=200e6):
    """Band b at v: top - b * step + gain * (v - 0.6)."""
    vctrl = np.array([0.3, 0.6, 0.9])
    rows = [[top - band * step + gain * (v - 0.6) for v in vctrl] for band in range(logicloop.BANDS)]
    return logicloop.BandTable(vctrl, np.array(rows))


TAPS = (0.25, 0.5, 0.75)


def test_edge_counts_at_the_high_tap(bench):
    # at 1.2 V the mid tap is 0.6 V and the high tap 0.9 V
    code, count, needed = bench.edge_counts(linear_table(), 3.76e9, 1.2, TAPS)
    assert code == 0
    assert count == pytest.approx(3.75e9 + 0.3 * 200e6)
    assert needed == pytest.approx(3.76e9 + logicloop.edge_margin())


def test_edge_counts_at_the_low_tap(bench):
    bottom = 3.75e9 - 15 * 30e6
    code, count, needed = bench.edge_counts(linear_table(), bottom - 10e6, 1.2, TAPS)
    assert code == 15
    assert count == pytest.approx(bottom - 0.3 * 200e6)
    assert needed == pytest.approx(bottom - 10e6 - logicloop.edge_margin())


def test_edge_counts_follow_the_supply(bench):
    # at 1.0 V the mid tap is 0.5 V, where band 0 gives 3.73 GHz, and the high tap 0.75 V
    assert bench.edge_counts(linear_table(), 3.74e9, 1.2, TAPS) is None
    code, count, _ = bench.edge_counts(linear_table(), 3.74e9, 1.0, TAPS)
    assert (code, count) == (0, pytest.approx(3.75e9 + 0.15 * 200e6))


def test_beyond_target_passes_the_top_reach_less_the_drift(bench):
    beyond = bench.beyond_target(linear_table(), 1.2, TAPS, 50e6)
    assert beyond == pytest.approx(3.75e9 + 0.3 * 200e6 - 50e6 + 0.3 * 30e6)
    assert bench.beyond_target(linear_table(), 1.2, TAPS, -50e6) == pytest.approx(beyond)
    assert beyond < bench.beyond_target(linear_table(top=3.80e9), 1.2, TAPS, 50e6)
    assert beyond > bench.beyond_target(linear_table(), 1.2, TAPS, 60e6)
