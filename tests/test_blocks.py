# ============================================================================
# test_blocks.py  known answers of the model bench's block figures
# ============================================================================
import math

import numpy as np
import pytest

from pllsim import blocks, fits
from pllsim.loopmath import Filter, loop_figures
from pllsim.measure import MeasurementError

FILTER = Filter(r1=12e3, c1=60e-12, c2=0.6e-12, r3=14e3, c3=0.4e-12)
FREF   = 125e6


# ---------------------------------------------------------------- band choice

def bands(codes, voltage, base=3.9e9, slope=0.03, gain=0.12):
    """Bank capacitance linear in the code, so 1/f^2 is linear in it."""
    codes = np.asarray(codes, dtype=float)
    return base / np.sqrt(1 + slope * codes) * (1 + gain * (voltage - 0.6))


PROBES = [0, 5, 10, 15]


def test_predict_bands_near_each_target():
    chosen = blocks.predict_bands(PROBES, bands(PROBES, 0.6), [3.6e9], neighbours=1)
    every = np.arange(16)
    middle = bands(every, 0.6)
    below = int(every[middle >= 3.6e9].max())
    assert chosen == [below - 1, below, below + 1, below + 2]


def test_predict_bands_neighbours_widen():
    tight = blocks.predict_bands(PROBES, bands(PROBES, 0.6), [3.6e9], neighbours=0)
    wide = blocks.predict_bands(PROBES, bands(PROBES, 0.6), [3.6e9], neighbours=2)
    assert len(tight) == 2 and len(wide) == 6
    assert set(tight) < set(wide)


def test_predict_bands_rising_probes_raise():
    with pytest.raises(MeasurementError):
        blocks.predict_bands(PROBES, bands(PROBES, 0.6)[::-1], [3.6e9])


@pytest.mark.parametrize("frequencies", [
    [3.9e9, 3.7e9, math.nan, 3.4e9],
    [3.9e9, 3.7e9, 3.5e9],
    ["a", 3.7e9, 3.5e9, 3.4e9],
])
def test_predict_bands_garbled_raises(frequencies):
    with pytest.raises(MeasurementError):
        blocks.predict_bands(PROBES, frequencies, [3.6e9])


def test_predict_bands_out_of_reach_raises():
    with pytest.raises(MeasurementError):
        blocks.predict_bands(PROBES, bands(PROBES, 0.6), [5e9])


def test_predict_bands_end_band_serves_a_target_beyond_it():
    top, bottom = bands([0, 1], 0.6), bands([15, 14], 0.6)
    assert blocks.predict_bands(PROBES, bands(PROBES, 0.6), [top[0] + 1.5 * (top[0] - top[1])]) == [0, 1]
    assert blocks.predict_bands(PROBES, bands(PROBES, 0.6), [bottom[0] - 1.5 * (bottom[1] - bottom[0])]) == [14, 15]
    with pytest.raises(MeasurementError):
        blocks.predict_bands(PROBES, bands(PROBES, 0.6), [top[0] + 4 * (top[0] - top[1])])


def middle_of(codes):
    return {code: float(bands([code], 0.6)[0]) for code in codes}


def test_search_bands_nearest_and_neighbours():
    middle = middle_of(range(16))
    nearest = int(np.argmin(np.abs(np.array([middle[code] for code in range(16)]) - 3.6e9)))
    assert blocks.search_bands(middle, [3.6e9]) == {3.6e9: [nearest - 1, nearest, nearest + 1]}


@pytest.mark.parametrize("order", [1, -1])
def test_search_bands_in_either_order(order):
    middle = middle_of(list(range(16))[::order])
    assert blocks.search_bands(middle, [3.6e9]) == blocks.search_bands(middle_of(range(16)), [3.6e9])


def test_search_bands_unmeasured_neighbour_raises():
    middle = middle_of(range(16))
    nearest = blocks.search_bands(middle, [3.6e9])[3.6e9][1]
    del middle[nearest + 1]
    with pytest.raises(MeasurementError):
        blocks.search_bands(middle, [3.6e9])


def test_fill_bands_from_the_bank_line():
    every = np.arange(16)
    exact = bands(every, 0.6)
    measured = {code: exact[code] for code in (4, 5, 6, 7, 8)}
    filled, estimated = blocks.fill_bands(measured)
    assert filled == pytest.approx(exact, rel=1e-9)
    assert estimated == [0, 1, 2, 3, 9, 10, 11, 12, 13, 14, 15]
    assert filled[5] == exact[5]


def test_fill_bands_needs_two_codes():
    with pytest.raises(MeasurementError):
        blocks.fill_bands({7: 3.6e9})
    with pytest.raises(MeasurementError):
        blocks.fill_bands({7: 3.6e9, 8: -3.5e9})


# ---------------------------------------------------------------- lock points

LEVELS = [0.3, 0.6, 0.9]


def curve(f0, k1, k2, levels=LEVELS, v0=0.6):
    x = np.asarray(levels) - v0
    return f0 + k1 * x + k2 * x * x


def test_lock_point_of_quadratic():
    curves = {7: curve(3.6e9, 150e6, -60e6)}
    (point,) = blocks.lock_points(LEVELS, curves, {3.62e9: [7]}, 0.3, 0.9)
    x = (-150e6 + math.sqrt(150e6 ** 2 + 4 * 60e6 * -20e6)) / (2 * -60e6)
    assert point.vlock == pytest.approx(0.6 + x, abs=1e-6)
    assert point.kvco == pytest.approx(150e6 - 2 * 60e6 * x, rel=1e-6)
    assert point.code == 7


def test_lock_points_skip_bands_out_of_reach():
    curves = {6: curve(3.64e9, 140e6, 0.0), 7: curve(3.60e9, 140e6, 0.0), 8: curve(3.50e9, 140e6, 0.0)}
    points = blocks.lock_points(LEVELS, curves, {3.6e9: [6, 7, 8]}, 0.3, 0.9)
    assert [point.code for point in points] == [6, 7]
    assert points[0].vlock < points[1].vlock


def test_lock_points_unreached_target_raises():
    with pytest.raises(MeasurementError):
        blocks.lock_points(LEVELS, {7: curve(3.6e9, 140e6, 0.0)}, {3.6e9: [7], 3.8e9: [7]}, 0.3, 0.9)


def test_lock_points_falling_band_raises():
    with pytest.raises(MeasurementError):
        blocks.lock_points(LEVELS, {7: curve(3.6e9, -140e6, 0.0)}, {3.6e9: [7]}, 0.3, 0.9)


def test_lock_points_short_curve_raises():
    with pytest.raises(MeasurementError):
        blocks.lock_points(LEVELS, {7: [3.5e9, 3.6e9]}, {3.55e9: [7]}, 0.3, 0.9)


def test_lock_points_unmeasured_band_raises():
    with pytest.raises(MeasurementError):
        blocks.lock_points(LEVELS, {7: curve(3.6e9, 140e6, 0.0)}, {3.6e9: [7, 8]}, 0.3, 0.9)


# ---------------------------------------------------------------- varactor load

def charge_run(load, step_time=10e-9, tau=0.3e-9, period=1 / 3.6e9):
    time = np.arange(0, step_time + 3e-9, 1e-12)
    relaxed = np.where(time > step_time, 1 - 0.6 * np.exp(-(time - step_time) / tau), 0.0)
    ripple = 5e-15 * np.sin(2 * np.pi * time / period)
    charge = 2e-13 + load * relaxed + ripple
    edges = np.arange(0, time[-1], period)
    return time, charge, edges, step_time


def test_settled_charge_cancels_ripple():
    time, charge, edges, step = charge_run(20e-15)
    before, after = blocks.settled_charge(time, charge, edges, step, 3e-9)
    assert after - before == pytest.approx(20e-15, rel=0.01)


def test_settled_charge_without_settling_raises():
    time, charge, edges, step = charge_run(20e-15, tau=2e-9)
    with pytest.raises(MeasurementError):
        blocks.settled_charge(time, charge, edges, step, 3e-9)


def test_settled_charge_without_edges_raises():
    time, charge, _, step = charge_run(20e-15)
    with pytest.raises(MeasurementError):
        blocks.settled_charge(time, charge, [1e-9, 2e-9], step, 3e-9)


def test_capacitance_at_quadratic():
    levels = [0.3, 0.6, 0.9]
    values = [0.4e-12, 0.9e-12, 1.2e-12]
    assert blocks.capacitance_at(levels, values, 0.6) == pytest.approx(0.9e-12)
    assert 0.9e-12 < blocks.capacitance_at(levels, values, 0.75) < 1.2e-12
    with pytest.raises(MeasurementError):
        blocks.capacitance_at(levels, values, 1.0)
    with pytest.raises(MeasurementError):
        blocks.capacitance_at(levels, [0.4e-12, -0.9e-12, 1.2e-12], 0.6)


# ---------------------------------------------------------------- filter

def network(filter, frequency, extra_shunt=0.0):
    """Node voltages of the network for 1 A into the pump node."""
    rows = []
    for f in frequency:
        s = 2j * math.pi * f
        g1, g3 = 1 / filter.r1, 1 / filter.r3
        matrix = np.array([[g1 + g3 + s * filter.c2 + extra_shunt, -g1, -g3],
                           [-g1, g1 + s * filter.c1, 0],
                           [-g3, 0, g3 + s * filter.c3]])
        rows.append(np.linalg.solve(matrix, [1, 0, 0]))
    return np.array(rows).T


FREQUENCIES = np.logspace(5, 9, 41)


def test_filter_from_ac_recovers_values():
    vin, vc1, vout = network(FILTER, FREQUENCIES)
    found, residual = blocks.filter_from_ac(FREQUENCIES, np.ones_like(vin), vin, vc1, vout)
    for name in ("r1", "c1", "c2", "r3", "c3"):
        assert getattr(found, name) == pytest.approx(getattr(FILTER, name), rel=1e-6)
    assert residual < 1e-6


def test_filter_from_ac_follows_a_doubled_c1():
    doubled = Filter(r1=FILTER.r1, c1=2 * FILTER.c1, c2=FILTER.c2, r3=FILTER.r3, c3=FILTER.c3)
    vin, vc1, vout = network(doubled, FREQUENCIES)
    found, _ = blocks.filter_from_ac(FREQUENCIES, np.ones_like(vin), vin, vc1, vout)
    assert found.c1 == pytest.approx(120e-12, rel=1e-6)


def test_filter_from_ac_other_network_raises():
    vin, vc1, vout = network(FILTER, FREQUENCIES, extra_shunt=1 / 2e3)
    with pytest.raises(MeasurementError):
        blocks.filter_from_ac(FREQUENCIES, np.ones_like(vin), vin, vc1, vout)


def test_filter_from_ac_garbled_raises():
    vin, vc1, vout = network(FILTER, FREQUENCIES)
    vout[3] = np.nan
    with pytest.raises(MeasurementError):
        blocks.filter_from_ac(FREQUENCIES, np.ones_like(vin), vin, vc1, vout)
    with pytest.raises(MeasurementError):
        blocks.filter_from_ac(FREQUENCIES[:-1], np.ones_like(vin), vin, vc1, vout)


# ---------------------------------------------------------------- pump

def sweep(up=100e-6, down=98e-6, bleed=5e-6):
    vctrl = np.linspace(0.3, 0.9, 61)
    return {"vctrl": vctrl, "up": up * (1 - 0.1 * (vctrl - 0.6)), "down": down * (1 + 0.1 * (vctrl - 0.6)),
            "bleed": np.full_like(vctrl, bleed)}


def test_pump_at_mean_of_source_and_sink():
    icp, bleed = blocks.pump_at(sweep(), 0.7)
    assert icp == pytest.approx(0.5 * (100e-6 * 0.99 + 98e-6 * 1.01))
    assert bleed == pytest.approx(5e-6)


def test_doubled_pump_current_widens_the_loop():
    single, _ = blocks.pump_at(sweep(), 0.6)
    double, _ = blocks.pump_at(sweep(up=200e-6, down=196e-6), 0.6)
    assert double == pytest.approx(2 * single)
    narrow = loop_figures(FILTER, single, 140e6, 28.8)
    wide = loop_figures(FILTER, double, 140e6, 28.8)
    assert wide.bandwidth_hz > 1.4 * narrow.bandwidth_hz
    assert wide.phase_margin_deg != narrow.phase_margin_deg


@pytest.mark.parametrize("broken", [
    {"vctrl": [0.3, 0.6], "up": [1e-4, 1e-4], "down": [1e-4, 1e-4]},
    {"vctrl": [0.3, 0.6], "up": [1e-4, 1e-4], "down": [1e-4], "bleed": [5e-6, 5e-6]},
    {"vctrl": [0.3, 0.6], "up": [1e-4, "x"], "down": [1e-4, 1e-4], "bleed": [5e-6, 5e-6]},
])
def test_pump_at_garbled_raises(broken):
    with pytest.raises(MeasurementError):
        blocks.pump_at(broken, 0.4)


def test_pump_at_outside_sweep_raises():
    with pytest.raises(MeasurementError):
        blocks.pump_at(sweep(), 1.0)


# ---------------------------------------------------------------- PFD

def pulses(widths, start=2e-9, period=8e-9, high_idle=False):
    time = np.arange(0, start + period * len(widths), 1e-12)
    wave = np.zeros_like(time)
    for index, width in enumerate(widths):
        begin = start + index * period
        wave[(time >= begin) & (time < begin + width)] = 1.2
    return time, (1.2 - wave) if high_idle else wave


@pytest.mark.parametrize("high_idle", [False, True])
def test_pulse_widths(high_idle):
    time, wave = pulses([300e-12, 350e-12], high_idle=high_idle)
    widths, start_high = blocks.pulse_widths(time, wave, 0.6)
    assert widths == pytest.approx([300e-12, 350e-12], abs=2e-12)
    assert start_high == high_idle


def test_pulse_widths_flat_raises():
    with pytest.raises(MeasurementError):
        blocks.pulse_widths(np.arange(100) * 1e-12, np.zeros(100), 0.6)


# ---------------------------------------------------------------- varactor load

def test_exponential_load_matches_the_quadratic():
    levels = [0.3, 0.6, 0.9]
    loads = [1.8e-12, 1.5e-12, 1.2e-12]
    cv0, cvk, load = blocks.exponential_load(levels, loads, 0.57, 0.6)
    assert load == pytest.approx(1.53e-12)
    assert cvk == pytest.approx(-1e-12 / 1.53e-12)
    assert cv0 * np.exp(cvk * (0.57 - 0.6)) == pytest.approx(load)
    rising = blocks.exponential_load(levels, loads[::-1], 0.57, 0.6)
    assert rising[1] == pytest.approx(-cvk, rel=0.05)
    with pytest.raises(MeasurementError):
        blocks.exponential_load(levels, loads[:2], 0.57, 0.6)
    with pytest.raises(MeasurementError):
        blocks.exponential_load(levels, loads, 1.1, 0.6)


# ---------------------------------------------------------------- settled oscillator

def drifting(rate, start=3.6e9, stop=40e-9, step=5e-12):
    """ck0 and ck4 of an oscillator whose frequency moves by rate (Hz/s)."""
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * (start * time + 0.5 * rate * time ** 2)
    return {"time": time, "v(ck0)": 0.6 + 0.4 * np.sin(phase), "v(ck4)": 0.6 - 0.4 * np.sin(phase)}


def test_settled_frequency_of_a_slow_drift():
    early, late = fits.settled_frequency(drifting(-0.05e6 / 1e-9), 15e-9, 25e-9)
    assert early == pytest.approx(3.6e9 - 0.05e6 * 15.5, abs=20e3)
    assert late - early == pytest.approx(-0.5e6, abs=20e3)


@pytest.mark.parametrize("rate", [0.15e6 / 1e-9, -0.15e6 / 1e-9])
def test_settled_frequency_of_a_fast_drift_raises(rate):
    with pytest.raises(MeasurementError):
        fits.settled_frequency(drifting(rate), 15e-9, 25e-9)


def test_settled_frequency_without_a_window_raises():
    with pytest.raises(MeasurementError):
        fits.settled_frequency(drifting(0.0, stop=20e-9), 15e-9, 25e-9)

