# ============================================================================
# test_jitter.py  known answers of the jitter budget
# ============================================================================
import math
from dataclasses import dataclass

import numpy as np
import pytest

from pllsim import jitter, loopmath
from pllsim.measure import MeasurementError
from pllsim.model import mash_words

FILTER = loopmath.Filter(r1=14.3e3, c1=66e-12, c2=0.68e-12, r3=9.7e3, c3=1.8e-12)
LOOP   = jitter.Loop(FILTER, icp=41.7e-6, kvco=305e6, divider=28.8, frequency=3.6e9,
                     delay=loopmath.SAMPLING_DELAY + 1.2e-9)
FREF   = 125e6


def white(name, level, kind="oscillator"):
    return jitter.flat(name, kind, level)


# ---------------------------------------------------------------- integration

def test_first_order_low_pass_gives_the_arctan_form():
    level, corner = 1e-10, 1.5e6
    offsets = np.logspace(3, 9, 2401)
    spectrum = level / (1 + (offsets / corner) ** 2)
    expected = level * corner * (math.atan(jitter.HIGH_HZ / corner) - math.atan(jitter.LOW_HZ / corner))
    assert jitter.integrate(offsets, spectrum) == pytest.approx(expected, rel=1e-3)
    f0 = 3.6e9
    assert jitter.rms_jitter(offsets, spectrum, f0) == pytest.approx(math.sqrt(expected) / (2 * math.pi * f0), rel=1e-3)


def test_integration_reads_between_coarse_points():
    # 1/f^2 on two points only: the log-log reading gives the exact integral
    offsets, spectrum = np.array([1e3, 1e9]), np.array([1e-6, 1e-18])
    expected = 1e-6 * 1e6 * (1 / 1e4 - 1 / 1e6)
    assert jitter.integrate(offsets, spectrum, 1e4, 1e6) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("call", [
    lambda: jitter.integrate([1e3, 1e9], [1.0, 1.0], 62.5e6, 10e3),
    lambda: jitter.integrate([1e3, 1e9], [1.0, 1.0], 1e6, 1e6),
    lambda: jitter.rms_jitter([1e3, 1e9], [1.0, 1.0], 3.6e9, 62.5e6, 10e3),
    lambda: jitter.grid(62.5e6, 10e3),
    lambda: jitter.budget([white("a", 1e-12)], LOOP, low=62.5e6, high=10e3),
])
def test_limits_in_the_wrong_order_raise(call):
    with pytest.raises(MeasurementError, match="rising order"):
        call()


def test_span_outside_the_table_raises():
    with pytest.raises(MeasurementError, match="covers"):
        jitter.integrate([1e5, 1e9], [1.0, 1.0])


# ---------------------------------------------------------------- garbled tables

@pytest.mark.parametrize("offsets, psd", [
    ([1e3, 1e6, 1e9], [1e-12, math.nan, 1e-12]),
    ([1e3, math.nan, 1e9], [1e-12, 1e-12, 1e-12]),
    ([1e3, 1e6, 1e9], [1e-12, -1e-15, 1e-12]),
    ([1e3, 1e9, 1e6], [1e-12, 1e-12, 1e-12]),
    ([1e3, 1e6, 1e6], [1e-12, 1e-12, 1e-12]),
    ([0.0, 1e6, 1e9], [1e-12, 1e-12, 1e-12]),
    ([1e3, 1e6, 1e9], [1e-12, 1e-12]),
    ([1e3], [1e-12]),
    ([], []),
    (None, None),
    (["a", "b"], [1, 2]),
])
def test_garbled_noise_table_raises(offsets, psd):
    with pytest.raises(MeasurementError):
        jitter.Source("bad", "oscillator", offsets, psd)
    with pytest.raises(MeasurementError):
        jitter.integrate(offsets, psd)


def test_unknown_kind_raises():
    with pytest.raises(MeasurementError, match="kind"):
        jitter.flat("a", "phase", 1e-12)


def test_missing_or_repeated_sources_raise():
    with pytest.raises(MeasurementError, match="no source"):
        jitter.budget([], LOOP)
    with pytest.raises(MeasurementError, match="repeat"):
        jitter.budget([white("a", 1e-12), white("a", 1e-12)], LOOP)
    with pytest.raises(MeasurementError, match="no phase noise"):
        jitter.budget([white("a", 0.0)], LOOP)


# ---------------------------------------------------------------- shaping

def test_shaping_follows_the_loop():
    offsets = np.array([1e4, 2e5, 1.5e6, 3e7])
    gain = loopmath.open_loop(offsets, FILTER, LOOP.icp, LOOP.kvco, LOOP.divider, LOOP.delay)
    closed = loopmath.closed_loop(offsets, FILTER, LOOP.icp, LOOP.kvco, LOOP.divider, LOOP.delay)
    z = loopmath.transimpedance(offsets, FILTER)
    assert jitter.shaping("oscillator", offsets, LOOP) == pytest.approx(np.abs(1 / (1 + gain)) ** 2, rel=1e-9)
    assert jitter.shaping("input", offsets, LOOP) == pytest.approx(np.abs(closed) ** 2, rel=1e-9)
    assert jitter.shaping("control", offsets, LOOP) == pytest.approx(
        np.abs(LOOP.kvco / offsets / (1 + gain)) ** 2, rel=1e-9)
    assert jitter.shaping("current", offsets, LOOP) == pytest.approx(
        np.abs(z * LOOP.kvco / offsets / (1 + gain)) ** 2, rel=1e-9)


def test_reference_is_passed_and_oscillator_suppressed_in_band():
    low, high = np.array([1e4]), np.array([5e7])
    assert jitter.shaping("input", low, LOOP)[0] == pytest.approx(LOOP.divider ** 2, rel=0.01)
    assert jitter.shaping("oscillator", low, LOOP)[0] < 1e-4
    assert jitter.shaping("oscillator", high, LOOP)[0] == pytest.approx(1.0, rel=0.02)
    assert jitter.shaping("input", high, LOOP)[0] < 0.01 * LOOP.divider ** 2


# ---------------------------------------------------------------- budget

def test_doubled_source_moves_jitter_by_root_two():
    one = jitter.budget([white("vco", 1e-12)], LOOP)
    two = jitter.budget([white("vco", 2e-12)], LOOP)
    assert two.jitter / one.jitter == pytest.approx(math.sqrt(2), rel=1e-9)
    assert one.shares == {"vco": pytest.approx(100.0)}


@pytest.mark.parametrize("order", [1, -1])
def test_doubled_source_takes_two_thirds(order):
    offsets = jitter.grid()
    base = jitter.budget([white("vco", 1e-12)], LOOP, offsets)
    # the reference level that gives the same variance as the oscillator
    ratio = base.variances["vco"] / jitter.budget([white("ref", 1e-12, "input")], LOOP, offsets).variances["ref"]
    sources = [white("vco", 2e-12), white("ref", 1e-12 * ratio, "input")][::order]
    result = jitter.budget(sources, LOOP, offsets)
    assert result.shares["vco"] == pytest.approx(200 / 3, rel=1e-6)
    assert result.shares["ref"] == pytest.approx(100 / 3, rel=1e-6)
    assert result.jitter == pytest.approx(base.jitter * math.sqrt(3), rel=1e-6)
    assert result.total == pytest.approx(result.spectra["vco"] + result.spectra["ref"])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_target_in_both_orders(order):
    budgets = {"3520": jitter.budget([white("vco", 1e-12)], LOOP),
               "3600": jitter.budget([white("vco", 3e-12)], LOOP)}
    keys = list(budgets)[::order]
    key, found = jitter.worst({name: budgets[name] for name in keys})
    assert key == "3600" and found is budgets["3600"]
    with pytest.raises(MeasurementError):
        jitter.worst({})


# ---------------------------------------------------------------- sources

def test_reference_floor():
    assert jitter.reference_floor(-150) == pytest.approx(2e-15)
    with pytest.raises(MeasurementError):
        jitter.reference_floor(10)


def test_sampled_white_holds_its_variance():
    sigma = 1e-12
    level = jitter.sampled_white(sigma, FREF)
    assert level * FREF / 2 == pytest.approx((2 * math.pi * FREF * sigma) ** 2)


def test_edge_jitter_known_value():
    assert jitter.edge_jitter(4e-24, 1e-3, 20e-12) == pytest.approx(math.sqrt(4e-35) / 1e-3)
    assert jitter.edge_jitter(4e-24, -1e-3, 20e-12) == pytest.approx(math.sqrt(4e-35) / 1e-3)
    with pytest.raises(MeasurementError):
        jitter.edge_jitter(4e-24, 0.0, 20e-12)
    with pytest.raises(MeasurementError):
        jitter.edge_jitter(math.nan, 1e-3, 20e-12)


def test_pump_average_weights_the_states():
    off, up, both = np.array([1.0, 2.0]), np.array([10.0, 20.0]), np.array([100.0, 200.0])
    mixed = jitter.pump_average(off, up, both, 0.05, 0.075)
    assert mixed == pytest.approx(0.875 * off + 0.05 * up + 0.075 * both)
    swapped = jitter.pump_average(off, up, both, 0.075, 0.05)
    assert swapped[0] != pytest.approx(mixed[0])
    with pytest.raises(MeasurementError):
        jitter.pump_average(off, up, both, 0.6, 0.6)
    with pytest.raises(MeasurementError):
        jitter.pump_average(off, -up, both, 0.05, 0.075)
    with pytest.raises(MeasurementError):
        jitter.pump_average(off, up[:1], both, 0.05, 0.075)


def mash_ratios(ratio, count, dither=1):
    n_int = int(ratio)
    n_frac = round((ratio - n_int) * (1 << 20))
    words = np.array(mash_words(n_int, n_frac, dither, count + 8))[8:]
    return 16 + words, n_int + (n_frac + 0.5 * dither) / (1 << 20)


def test_mash_spectrum_matches_second_order_shaping():
    ratios, mean = mash_ratios(28.3, 1 << 17)
    source = jitter.mash_input(ratios, mean, FREF)
    # running sum of (1 - z^-1)^2 e: first-order shaped, e uniform of variance 1/12
    for low, high in ((1e5, 1e6), (1e6, 1e7), (1e7, 3e7), (3e7, 6e7)):
        offsets = np.logspace(np.log10(low), np.log10(high), 400)
        expected = (2 * np.pi / mean) ** 2 * 2 / (12 * FREF) * 4 * np.sin(np.pi * offsets / FREF) ** 2
        found = jitter.integrate(source.offsets, source.psd, low, high)
        assert found == pytest.approx(jitter.integrate(offsets, expected, low, high), rel=0.15)
    assert source.kind == "input"
    # mirrored above fref / 2
    assert jitter.resample("mash", source.offsets, source.psd, [FREF - 1e7])[0] == pytest.approx(
        jitter.resample("mash", source.offsets, source.psd, [1e7])[0], rel=1e-6)


def test_mash_sequence_checks():
    ratios, mean = mash_ratios(28.8, 1 << 17)
    with pytest.raises(MeasurementError, match="mean ratio"):
        jitter.mash_input(ratios, mean + 0.5, FREF)
    with pytest.raises(MeasurementError, match="needs"):
        jitter.mash_input(ratios[:1000], mean, FREF)
    garbled = ratios.astype(float)
    garbled[5] = math.nan
    with pytest.raises(MeasurementError):
        jitter.mash_input(garbled, mean, FREF)


# ---------------------------------------------------------------- oscillator sources

@dataclass
class StandIn:
    """Shape of the phase-noise result that the budget reads."""
    frequency: float
    qmax: float
    isf: np.ndarray
    sources: dict
    cpu: float


def test_oscillator_sources_scale_with_frequency():
    offsets = np.logspace(3, 9, 61)
    result = StandIn(3.6e9, 1e-13, np.zeros(32), {"gm_nmos": 1e-2 / offsets ** 2, "gm_pmos": 4e-2 / offsets ** 2}, 1.0)
    same = jitter.oscillator_sources(result, offsets)
    assert [source.name for source in same] == ["vco_gm_nmos", "vco_gm_pmos"]
    assert same[1].psd == pytest.approx(4e-2 / offsets ** 2)
    higher = jitter.oscillator_sources(result, offsets, 3.68e9)
    assert higher[0].psd == pytest.approx(1e-2 / offsets ** 2 * (3.68 / 3.6) ** 2)
    with pytest.raises(MeasurementError):
        jitter.oscillator_sources(StandIn(3.6e9, 1e-13, np.zeros(32), {}, 1.0), offsets)
    with pytest.raises(MeasurementError):
        jitter.oscillator_sources(StandIn(math.nan, 1e-13, np.zeros(32), {"gm_nmos": offsets}, 1.0), offsets)
    with pytest.raises(MeasurementError):
        jitter.oscillator_sources(StandIn(3.6e9, 1e-13, np.zeros(32), {"gm_nmos": -offsets}, 1.0), offsets)


# ---------------------------------------------------------------- edges and drivers

def ramp_edges(rise):
    """Two rising edges of a 1.2 V supply, linear from 0 to full in rise seconds."""
    time = np.linspace(0, 4e-9, 40001)
    wave = np.zeros_like(time)
    for start in (1e-9, 3e-9):
        wave += np.clip((time - start) / rise, 0, 1) * 1.2 * (time < start + 1e-9)
    return time, wave


def test_rise_time_from_ten_to_fifty_percent():
    time, wave = ramp_edges(100e-12)
    assert jitter.rise_time(time, wave, 1.2) == pytest.approx(40e-12, rel=1e-3)
    assert jitter.rise_time(time, wave, 1.2, after=2e-9) == pytest.approx(40e-12, rel=1e-3)
    slower = ramp_edges(200e-12)
    assert jitter.rise_time(*slower, 1.2) == pytest.approx(80e-12, rel=1e-3)
    with pytest.raises(MeasurementError):
        jitter.rise_time(time, np.zeros_like(time), 1.2)
    with pytest.raises(MeasurementError):
        jitter.rise_time(time, wave, 1.2, after=5e-9)
    garbled = wave.copy()
    garbled[7] = math.nan
    with pytest.raises(MeasurementError):
        jitter.rise_time(time, garbled, 1.2)


CELL = """.subckt stage ck p out vdd vss
XM1 q ck vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 m=1
XM31 out qb vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 m=1
XM32 out qb vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1 m=1
XCW3 out vss cparasitic C=2f
.ends
.subckt other out vdd vss
XM9 out x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_inverter_driver_read_from_the_cell():
    gate, lines = jitter.inverter_driver(CELL, "stage", "out")
    assert gate == "qb"
    assert lines[0] == ".subckt driver_stage qb out vdd vss"
    assert lines[1].startswith("XM31 out qb vss vss sg13_lv_nmos w=4.0u")
    assert lines[2].startswith("XM32 out qb vdd vdd sg13_lv_pmos w=8.0u")
    assert lines[-1] == ".ends driver_stage"


@pytest.mark.parametrize("text, cell", [
    (CELL, "other"),
    (CELL, "missing"),
    (CELL.replace("XM32 out qb", "XM32 out qa"), "stage"),
    (CELL.replace("XM32 out qb vdd vdd sg13_lv_pmos", "XM32 out qb vdd vdd sg13_lv_nmos"), "stage"),
    (CELL.replace("XM32 out qb vdd vdd", "XM32 out qb vdd vss"), "stage"),
    (CELL.replace("XM1 q ck", "XM1 out ck"), "stage"),
])
def test_inverter_driver_rejects_other_drivers(text, cell):
    with pytest.raises(MeasurementError):
        jitter.inverter_driver(text, cell, "out")


@dataclass
class Point:
    target: float
    vlock: float
    code: int


@pytest.mark.parametrize("order", [1, -1])
def test_lock_point_nearest_the_centre_in_both_orders(order):
    points = [Point(3.6e9, 0.40, 3), Point(3.6e9, 0.55, 4), Point(3.6e9, 0.70, 5),
              Point(3.52e9, 0.58, 7), Point(3.52e9, 0.47, 6)][::order]
    chosen = jitter.nearest_centre(points, 0.57)
    assert chosen[3.6e9].code == 4 and chosen[3.52e9].code == 7
    with pytest.raises(MeasurementError):
        jitter.nearest_centre([], 0.57)
