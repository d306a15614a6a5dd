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


# ---------------------------------------------------------------- phase window
LIMITS = detector.Window(lead=200e-12, lag=900e-12)


def window_table(offsets, lead=LIMITS.lead, lag=LIMITS.lag, vdd=1.2, garble=None):
    """REF edges one period apart and a window flag that rises after each REF edge whose error misses."""
    period = detector.PERIOD
    time = np.arange(0.0, (detector.LEAD + len(offsets) + 0.4) * period, 20e-12)
    ref = np.where((time >= period / 2) & (((time - period / 2) % period) < period / 2), vdd, 0.0)
    miss = np.zeros_like(time)
    for index, offset in enumerate(offsets):
        start = (detector.LEAD + index + 0.5) * period
        if offset <= -lead or offset >= lag:
            miss[(time >= start + 2e-9) & (time < start + period + 2e-9)] = vdd
    if garble is not None:
        start = (detector.LEAD + garble + 0.5) * period
        miss[(time > start + 4e-9) & (time < start + 6e-9)] = vdd / 2
    return {"time": time, "v(ref)": ref, "v(miss)": miss}


def test_misses_read_each_cycle():
    offsets = [-300e-12, -100e-12, 500e-12, 1000e-12]
    flags = detector.misses(window_table(offsets), offsets, 1.2)
    assert list(flags) == [1, 0, 0, 1]


def test_misses_refuse_a_flag_between_levels():
    offsets = [-300e-12, -100e-12, 500e-12]
    with pytest.raises(MeasurementError):
        detector.misses(window_table(offsets, garble=1), offsets, 1.2)


def test_misses_refuse_a_missing_cycle():
    offsets = [-300e-12, -100e-12, 500e-12]
    with pytest.raises(MeasurementError):
        detector.misses(window_table(offsets), offsets + [600e-12], 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_step_of_in_both_orders(order):
    lag = np.array([600, 800, 1000, 1200]) * 1e-12
    assert detector.step_of(lag[::order], np.array([0, 0, 1, 1])[::order], +1) == pytest.approx((800e-12, 1000e-12))
    lead = np.array([0, -200, -400, -600]) * 1e-12
    assert detector.step_of(lead[::order], np.array([0, 1, 1, 1])[::order], -1) == pytest.approx((0.0, -200e-12))


def test_step_of_refuses_two_steps_or_none():
    lag = np.array([600, 800, 1000, 1200]) * 1e-12
    for flags in ([0, 1, 0, 1], [0, 0, 0, 0], [1, 1, 1, 1]):
        with pytest.raises(MeasurementError):
            detector.step_of(lag, np.array(flags), +1)


def test_locked_errors_of_half_ratio():
    # At N = 28.5 the words alternate about 12.5, so FB moves half a VCO period either side of the lock point.
    errors = detector.locked_errors(28.5, 400e-12, cycles=256, dither=0)
    vco = detector.PERIOD / 28.5
    assert errors.mean() == pytest.approx(400e-12)
    assert np.ptp(errors) == pytest.approx(vco, rel=1e-6)


def test_locked_errors_span_at_most_three_vco_periods():
    errors = detector.locked_errors(28.16, 0.0)
    assert 1.0 < np.ptp(errors) / (detector.PERIOD / 28.16) <= 3.0


def test_window_misses_count_and_margin():
    errors = np.array([100, 400, 850, -150]) * 1e-12
    assert detector.window_misses(errors, LIMITS) == (0, pytest.approx(50e-12))
    assert detector.window_misses(errors[::-1], LIMITS) == (0, pytest.approx(50e-12))
    count, margin = detector.window_misses(np.r_[errors, 950e-12, -250e-12], LIMITS)
    assert count == 2 and margin == pytest.approx(-50e-12)
    with pytest.raises(MeasurementError):
        detector.window_misses(np.r_[errors, np.nan], LIMITS)
    with pytest.raises(MeasurementError):
        detector.window_misses([], LIMITS)
