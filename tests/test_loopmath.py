# ============================================================================
# test_loopmath.py  known answers of the loop arithmetic
# ============================================================================
import math

import numpy as np
import pytest

from pllsim.loopmath import (LoopError, Filter, closed_loop, filter_corners, loop_figures, open_loop,
                             open_loop_phase_deg)

ICP     = 100e-6
KVCO    = 140e6
DIVIDER = 29

FIRST = Filter(r1=17e3, c1=32e-12, c2=2e-12, r3=5e3, c3=2.6e-12)
FIXED = Filter(r1=12e3, c1=60e-12, c2=0.6e-12, r3=14e3, c3=1.1e-12)


# ---------------------------------------------------------------- second-order loop

def second_order(r1, c1, delay):
    """Analytic figures of the loop with R1 and C1 alone, where G = K (1 + s R1 C1) / (s^2 C1)."""
    k = ICP * KVCO / DIVIDER
    omega_u = math.sqrt(((k * r1) ** 2 + math.sqrt((k * r1) ** 4 + 4 * (k / c1) ** 2)) / 2)
    margin = math.degrees(math.atan(omega_u * r1 * c1) - omega_u * delay)
    omega_n = math.sqrt(k / c1)
    zeta = k * r1 / (2 * omega_n)
    spread = 1 + 2 * zeta ** 2
    omega_3db = omega_n * math.sqrt(spread + math.sqrt(spread ** 2 + 1))
    omega = np.linspace(0.01, 3, 300001) * omega_n
    s = 1j * omega
    response = np.abs((2 * zeta * omega_n * s + omega_n ** 2) / (s * s + 2 * zeta * omega_n * s + omega_n ** 2))
    return omega_u / (2 * math.pi), margin, omega_3db / (2 * math.pi), 20 * math.log10(response.max())


SIMPLE = Filter(r1=12e3, c1=60e-12, c2=0.0, r3=0.0, c3=0.0)


@pytest.mark.parametrize("delay", [0.0, 4e-9])
def test_second_order_margin(delay):
    unity, margin, _, _ = second_order(12e3, 60e-12, delay)
    figures = loop_figures(SIMPLE, ICP, KVCO, DIVIDER, delay=delay)
    assert figures.unity_hz == pytest.approx(unity, rel=1e-6)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=1e-4)


def test_second_order_closed_loop():
    _, _, bandwidth, peaking = second_order(12e3, 60e-12, 0.0)
    figures = loop_figures(SIMPLE, ICP, KVCO, DIVIDER, delay=0.0)
    assert figures.bandwidth_hz == pytest.approx(bandwidth, rel=1e-6)
    assert figures.peaking_db == pytest.approx(peaking, abs=1e-6)


def test_delay_costs_margin_in_proportion():
    without = loop_figures(FIXED, ICP, KVCO, DIVIDER, delay=0.0)
    single = loop_figures(FIXED, ICP, KVCO, DIVIDER, delay=4e-9)
    double = loop_figures(FIXED, ICP, KVCO, DIVIDER, delay=8e-9)
    cost = 360 * without.unity_hz * 4e-9
    assert without.phase_margin_deg - single.phase_margin_deg == pytest.approx(cost, rel=1e-6)
    assert without.phase_margin_deg - double.phase_margin_deg == pytest.approx(2 * cost, rel=1e-6)


def test_phase_matches_complex_gain():
    frequencies = np.logspace(3, 8, 51)
    gain = open_loop(frequencies, FIRST, ICP, KVCO, DIVIDER)
    phase = open_loop_phase_deg(frequencies, FIRST)
    assert np.allclose(np.exp(1j * np.radians(phase)), gain / np.abs(gain), atol=1e-9)
    assert phase[0] == pytest.approx(-180.0, abs=0.5)


def test_closed_loop_tends_to_divider():
    assert abs(closed_loop(10.0, FIXED, ICP, KVCO, DIVIDER)[0]) == pytest.approx(DIVIDER, rel=1e-6)
    assert abs(closed_loop(1e9, FIXED, ICP, KVCO, DIVIDER)[0]) < 0.01 * DIVIDER


def test_gain_scales_loop():
    single = open_loop(1e6, FIXED, ICP, KVCO, DIVIDER)
    assert open_loop(1e6, FIXED, 2 * ICP, KVCO, DIVIDER) == pytest.approx(2 * single)
    assert open_loop(1e6, FIXED, ICP, KVCO, 2 * DIVIDER) == pytest.approx(single / 2)
    assert open_loop(1e6, FIXED, ICP, KVCO, DIVIDER, gain=1.27) == pytest.approx(1.27 * single)


# ---------------------------------------------------------------- design review, first filter

def test_first_filter_corners():
    zero, (lower, upper) = filter_corners(FIRST)
    assert zero == pytest.approx(1 / (2 * math.pi * 17e3 * 32e-12), rel=1e-9)
    assert lower == pytest.approx(2.1e6, rel=0.02)
    assert upper == pytest.approx(31e6, rel=0.02)


@pytest.mark.xfail(strict=True, reason="with the 4 ns delay the exact network gives 44.5 degrees; the review's "
                                       "46.5 follows only without the delay at 0.93 of the nominal loop gain")
def test_first_filter_margin():
    figures = loop_figures(FIRST, ICP, KVCO, DIVIDER)
    assert figures.phase_margin_deg == pytest.approx(46.5, abs=0.5)


@pytest.mark.xfail(strict=True, reason="with the 4 ns delay the exact network gives 1.85 MHz (2.22 MHz at x1.27); "
                                       "the review's 1.72 and 2.07 MHz follow only at 0.93 of the nominal loop gain")
def test_first_filter_bandwidth():
    assert loop_figures(FIRST, ICP, KVCO, DIVIDER).bandwidth_hz == pytest.approx(1.72e6, rel=0.02)
    assert loop_figures(FIRST, ICP, KVCO, DIVIDER, gain=1.27).bandwidth_hz == pytest.approx(2.07e6, rel=0.02)


def test_first_filter_plan_convention():
    figures = loop_figures(FIRST, ICP, KVCO, DIVIDER)
    assert figures.phase_margin_deg == pytest.approx(44.46, abs=0.05)
    assert figures.bandwidth_hz == pytest.approx(1.851e6, rel=0.002)


# ---------------------------------------------------------------- design review, fixed filter

@pytest.mark.xfail(strict=True, reason="the exact network with the 4 ns delay at N = 29 gives 1.38 MHz, 2.2 % "
                                       "above the plan's 1.35 MHz (1.34 MHz without the delay)")
def test_fixed_filter_nominal():
    assert loop_figures(FIXED, ICP, KVCO, DIVIDER).bandwidth_hz == pytest.approx(1.35e6, rel=0.02)


def test_fixed_filter_over_gain_spread():
    figures = [loop_figures(FIXED, ICP, KVCO, DIVIDER, gain=gain) for gain in (0.77, 1.0, 1.27)]
    assert figures[0].bandwidth_hz >= 1.0e6
    assert figures[2].bandwidth_hz <= 1.75e6 * 1.02
    assert figures[0].bandwidth_hz < figures[1].bandwidth_hz < figures[2].bandwidth_hz
    assert min(figure.phase_margin_deg for figure in figures) >= 60.0


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("values", [
    dict(r1=12e3, c1=60e-12, c2=0.6e-12, r3=14e3, c3=-1e-12),
    dict(r1=12e3, c1=0.0, c2=0.6e-12, r3=14e3, c3=1.1e-12),
    dict(r1=math.nan, c1=60e-12, c2=0.6e-12, r3=14e3, c3=1.1e-12),
    dict(r1="12k", c1=60e-12, c2=0.6e-12, r3=14e3, c3=1.1e-12),
    dict(r1=None, c1=60e-12, c2=0.6e-12, r3=14e3, c3=1.1e-12),
])
def test_bad_filter_raises(values):
    with pytest.raises(LoopError):
        Filter(**values)


@pytest.mark.parametrize("icp, kvco, divider, delay", [
    (0.0, KVCO, DIVIDER, 4e-9),
    (ICP, math.nan, DIVIDER, 4e-9),
    (ICP, KVCO, -29, 4e-9),
    (ICP, KVCO, DIVIDER, -4e-9),
    (ICP, KVCO, None, 4e-9),
    (ICP, KVCO, True, 4e-9),
])
def test_bad_loop_raises(icp, kvco, divider, delay):
    with pytest.raises(LoopError):
        loop_figures(FIXED, icp, kvco, divider, delay=delay)


@pytest.mark.parametrize("frequency", [0.0, -1e6, math.nan, [], [[1e6]]])
def test_bad_frequency_raises(frequency):
    with pytest.raises(LoopError):
        open_loop(frequency, FIXED, ICP, KVCO, DIVIDER)


def test_no_unity_crossing_raises():
    with pytest.raises(LoopError):
        loop_figures(FIXED, ICP, KVCO, DIVIDER, gain=1e-15)
