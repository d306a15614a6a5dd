# ============================================================================
# test_detector.py  known answers of the detector and pump figures
# ============================================================================
import math

import numpy as np
import pytest

from pllsim import detector
from pllsim.measure import MeasurementError

OFFSETS = np.array([-300, -150, -60, -30, -10, -4, 0, 4, 10, 30, 60, 150, 300]) * 1e-12
GAIN    = 100e-6
BLEED   = -40e-15


def charges(offsets=OFFSETS, dead=0.0):
    """Pump charge with a gain of 100 uA, the bleed, and no gain inside +-dead."""
    offsets = np.asarray(offsets)
    active = np.sign(offsets) * np.maximum(np.abs(offsets) - dead, 0.0)
    return BLEED + GAIN * active


def test_gain_of_a_straight_line():
    assert detector.gain(OFFSETS, charges()) == pytest.approx(GAIN)
    assert detector.gain(OFFSETS, 2 * charges()) == pytest.approx(2 * GAIN)


def test_gain_needs_both_signs():
    chosen = OFFSETS >= 0
    with pytest.raises(MeasurementError):
        detector.gain(OFFSETS[chosen], charges()[chosen])


@pytest.mark.parametrize("order", [1, -1])
def test_monotonic_in_both_orders(order):
    assert detector.monotonic(OFFSETS[::order], charges()[::order]) == 1
    swapped = charges()
    swapped[[5, 7]] = swapped[[7, 5]]
    assert detector.monotonic(OFFSETS[::order], swapped[::order]) == 0


def test_flat_step_is_not_monotonic():
    assert detector.monotonic(OFFSETS, charges(dead=5e-12)) == 0


def test_no_dead_zone():
    assert detector.dead_zone(OFFSETS, charges()) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_dead_zone_width(order):
    # A dead band of +-5 ps flattens the steps -4..0 and 0..4 fully, and those to +-10 ps by half.
    width = detector.dead_zone(OFFSETS[::order], charges(dead=5e-12)[::order])
    assert width == pytest.approx(8e-12)
    assert detector.dead_zone(OFFSETS, charges(dead=12e-12)) == pytest.approx(20e-12)


def test_reversed_gain_fails():
    with pytest.raises(MeasurementError):
        detector.dead_zone(OFFSETS, -charges())


@pytest.mark.parametrize("values", [
    charges()[:-1], np.where(OFFSETS == 0, math.nan, charges()), None,
])
def test_bad_charges_fail(values):
    with pytest.raises((MeasurementError, TypeError)):
        detector.dead_zone(OFFSETS, values)


def test_repeated_error_fails():
    offsets = OFFSETS.copy()
    offsets[6] = offsets[5]
    with pytest.raises(MeasurementError):
        detector.dead_zone(offsets, charges())


# ---------------------------------------------------------------- waveforms

def table(offsets, vdd=1.2, reset=0.4e-9, delay=0.12e-9, stuck=False, step=5e-12):
    """Ideal REF, FB, UP, DN and reset of a tristate detector, and a pump of GAIN with the bleed."""
    cycles = detector.LEAD + len(offsets)
    time = np.arange(0.0, (cycles + 0.5) * detector.PERIOD, step)
    ref_points, fb_points = detector.edges(offsets, vdd)
    ref = np.interp(time, *zip(*ref_points))
    fb = np.interp(time, *zip(*fb_points))
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    released = np.full_like(time, vdd)
    current = np.full_like(time, BLEED / detector.PERIOD)
    for index, offset in enumerate([0.0] * detector.LEAD + list(offsets)):
        start = (index + 0.5) * detector.PERIOD
        rise_up, rise_dn = start, start + offset
        clear = max(rise_up, rise_dn) + reset
        up[(time >= rise_up) & (time < clear)] = vdd
        dn[(time >= rise_dn) & (time < clear + (detector.PERIOD if stuck and index == cycles - 1 else 0))] = vdd
        released[(time >= clear - 0.2e-9) & (time < clear + delay)] = 0.0
        current[(time >= rise_up) & (time < rise_dn)] += GAIN
        current[(time >= rise_dn) & (time < rise_up)] -= GAIN
    return {"time": time, "v(ref)": ref, "v(fb)": fb, "v(up)": up, "v(dn)": dn, "v(xpfd.reset_d)": released,
            "i(vout)": current}


def test_analyse_ideal_detector():
    offsets = [-100e-12, 0.0, 50e-12]
    sweep = detector.analyse(table(offsets), offsets, 1.2)
    assert sweep.charges == pytest.approx(BLEED + GAIN * np.array(offsets), abs=0.3e-15)
    assert sweep.overlap == pytest.approx([0.4e-9] * 3, abs=6e-12)
    assert sweep.margin == pytest.approx([0.12e-9] * 3, abs=6e-12)
    assert sweep.stuck == 0


def test_analyse_sees_a_stuck_output():
    offsets = [0.0, 50e-12]
    with pytest.raises(MeasurementError):
        detector.analyse(table(offsets, stuck=True), offsets, 1.2)


def test_analyse_needs_every_cycle():
    offsets = [0.0, 50e-12]
    with pytest.raises(MeasurementError):
        detector.analyse(table(offsets), offsets + [100e-12], 1.2)


# ---------------------------------------------------------------- lock point
SWEEP = np.array([-600, -300, -150, -60, -30, -10, -4, 0, 4, 10, 30, 60, 150, 300,
                  360, 400, 420, 440, 460, 480, 520, 600]) * 1e-12


@pytest.mark.parametrize("order", [1, -1])
def test_lock_point_where_the_pump_cancels_the_bleed(order):
    # 40 fC of bleed against 100 uA settles 400 ps early; twice the bleed, 800 ps
    assert detector.lock_point(SWEEP[::order], charges(SWEEP)[::order]) == pytest.approx(400e-12)
    assert detector.lock_point(OFFSETS, 0.5 * charges(OFFSETS) + 10e-15) == pytest.approx(200e-12)


def test_lock_point_outside_the_sweep_or_reversed_fails():
    with pytest.raises(MeasurementError):
        detector.lock_point(OFFSETS, charges(OFFSETS) - 40e-15)
    with pytest.raises(MeasurementError):
        detector.lock_point(SWEEP, -charges(SWEEP))
    with pytest.raises(MeasurementError):
        detector.lock_point(SWEEP, charges(SWEEP)[:-1])


def test_dead_zone_about_the_lock_point():
    active = SWEEP - 400e-12
    flat = BLEED + GAIN * (SWEEP + np.sign(active) * np.maximum(np.abs(active) - 30e-12, 0.0) - active)
    assert detector.dead_zone(SWEEP, charges(SWEEP), centre=400e-12) == 0.0
    # +-30 ps dead about 400 ps: the steps 360..400 (a quarter of the gain) and 400..420 (none) are dead
    assert detector.dead_zone(SWEEP, flat, centre=400e-12) == pytest.approx(60e-12)
    assert detector.dead_zone(SWEEP, flat) == 0.0
    with pytest.raises(MeasurementError):
        detector.dead_zone(OFFSETS, charges(OFFSETS), centre=400e-12)
