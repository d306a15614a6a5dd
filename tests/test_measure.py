# ============================================================================
# test_measure.py  known answers of the waveform measurements
# ============================================================================
import csv
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from pllsim import measure
from pllsim.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
VCO_FREQUENCY = 3.6e9


def sine(frequency, cycles, points=200, delay=0.0, offset=0.0):
    time = np.linspace(0, cycles / frequency, int(cycles * points) + 1)
    return time, offset + np.sin(2 * np.pi * frequency * (time - delay))


# ---------------------------------------------------------------- crossings

def test_crossings_of_sine():
    time, value = sine(1e9, 5.25)
    assert measure.crossings(time, value, 0.0) == pytest.approx(np.arange(1, 6) * 1e-9, abs=1e-15)
    assert measure.crossings(time, value, 0.0, "falling") == pytest.approx(np.arange(5) * 1e-9 + 0.5e-9, abs=1e-15)


def test_crossings_of_ramps_at_level():
    time = np.array([0.0, 1.0, 1.1, 2.0, 2.1, 3.0]) * 1e-9
    value = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    assert measure.crossings(time, value, 0.6) == pytest.approx([1.05e-9], abs=1e-18)
    assert measure.crossings(time, value, 0.6, "falling") == pytest.approx([2.05e-9], abs=1e-18)
    assert measure.crossings(time, value, 0.3) == pytest.approx([1.025e-9], abs=1e-18)


def test_crossings_start_and_touch_at_level():
    time = np.arange(6) * 1e-9
    assert measure.crossings(time, [0.6, 1.0, 0.0, 1.0, 1.0, 1.0], 0.6) == pytest.approx([2.6e-9])
    assert measure.crossings(time, [0.0, 0.6, 0.0, 0.6, 1.0, 1.0], 0.6) == pytest.approx([3e-9])
    assert measure.crossings(time, [0.0, 0.6, 0.0, 0.6, 1.0, 1.0], 0.6, "falling").size == 0


@pytest.mark.parametrize("time, value, level, edge", [
    ([0, 1, 2], [0, 1], 0.5, "rising"),
    ([0, 1, 2], [0, math.nan, 1], 0.5, "rising"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rising"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
    ([0, 1, 2], [0, 1, 0], None, "rising"),
    ([[0, 1, 2]], [[0, 1, 0]], 0.5, "rising"),
    ([0, 1, 2], ["0", "one", "0"], 0.5, "rising"),
    (None, [0, 1, 0], 0.5, "rising"),
])
def test_crossings_bad_input_raises(time, value, level, edge):
    with pytest.raises(MeasurementError):
        measure.crossings(time, value, level, edge)


# ---------------------------------------------------------------- period and phase

def test_period_and_frequency():
    time, value = sine(VCO_FREQUENCY, 40, offset=0.6)
    assert measure.period(time, value, 0.6) == pytest.approx(1 / VCO_FREQUENCY, rel=1e-9)
    assert measure.frequency(time, value, 0.6, edge="falling") == pytest.approx(VCO_FREQUENCY, rel=1e-9)
    window = measure.frequency(time, value, 0.6, start=10 / VCO_FREQUENCY, stop=20.5 / VCO_FREQUENCY)
    assert window == pytest.approx(VCO_FREQUENCY, rel=1e-9)


def test_period_needs_two_crossings():
    time, value = sine(VCO_FREQUENCY, 40)
    with pytest.raises(MeasurementError):
        measure.period(time, value, 0.0, start=5.1 / VCO_FREQUENCY, stop=5.9 / VCO_FREQUENCY)
    with pytest.raises(MeasurementError):
        measure.period(time, value, 2.0)
    with pytest.raises(MeasurementError):
        measure.period(time, value, 0.0, start=3e-9, stop=1e-9)


@pytest.mark.parametrize("delay_deg, expected", [(45.0, 45.0), (-45.0, 315.0), (180.0, 180.0), (-0.1, 359.9)])
def test_phase_after_reference(delay_deg, expected):
    time, reference = sine(VCO_FREQUENCY, 20, points=400)
    _, signal = sine(VCO_FREQUENCY, 20, points=400, delay=delay_deg / 360 / VCO_FREQUENCY)
    assert measure.phase_deg(time, signal, reference, 0.0) == pytest.approx(expected, abs=1e-3)


def test_phase_in_both_orders():
    time, reference = sine(VCO_FREQUENCY, 20, points=400)
    _, signal = sine(VCO_FREQUENCY, 20, points=400, delay=0.125 / VCO_FREQUENCY)
    assert measure.phase_deg(time, signal, reference, 0.0) == pytest.approx(45.0, abs=1e-3)
    assert measure.phase_deg(time, reference, signal, 0.0) == pytest.approx(315.0, abs=1e-3)


def test_phase_near_zero_wraps():
    time, reference = sine(VCO_FREQUENCY, 20, points=4000)
    alternate = np.floor(VCO_FREQUENCY * time + 0.5) % 2 == 0
    wobble = np.where(alternate, 1, -1) * 0.05 / 360 / VCO_FREQUENCY
    signal = np.sin(2 * np.pi * VCO_FREQUENCY * (time - wobble))
    phase = measure.phase_deg(time, signal, reference, 0.0, start=1 / VCO_FREQUENCY, stop=18 / VCO_FREQUENCY)
    assert min(phase, 360 - phase) < 0.01


def test_phase_of_wrong_signal_raises():
    time, reference = sine(VCO_FREQUENCY, 20)
    _, double = sine(2 * VCO_FREQUENCY, 40, points=100)
    with pytest.raises(MeasurementError):
        measure.phase_deg(time, double, reference, 0.0)
    with pytest.raises(MeasurementError):
        measure.phase_deg(time, np.zeros_like(time), reference, 0.0)
    with pytest.raises(MeasurementError):
        measure.phase_deg(time, reference, np.zeros_like(time), 0.0)


# ---------------------------------------------------------------- divider counts

def test_counts_between_edges():
    ratios = [29, 28, 30, 27, 31]
    fast = np.arange(200) * 1.0
    slow = 5.5 + np.concatenate(([0], np.cumsum(ratios)))
    assert list(measure.counts_between(fast, slow)) == ratios
    assert list(measure.counts_between(fast, slow[::-1][::-1])) == ratios


def test_counts_need_spanning_edges():
    fast = np.arange(50) * 1.0
    with pytest.raises(MeasurementError):
        measure.counts_between(fast, [-0.5, 28.5])
    with pytest.raises(MeasurementError):
        measure.counts_between(fast, [10.5, 60.5])
    with pytest.raises(MeasurementError):
        measure.counts_between(fast, [20.5, 10.5])
    with pytest.raises(MeasurementError):
        measure.counts_between(fast, [10.5])


def test_divider_counts_from_waveforms():
    ratios = [29, 28, 30, 27]
    time = np.linspace(0, 130 / VCO_FREQUENCY, 130 * 100 + 1)
    cycles = VCO_FREQUENCY * time
    fast = 0.6 + 0.6 * np.sin(2 * np.pi * cycles)
    starts = 3.25 + np.concatenate(([0], np.cumsum(ratios)))
    last = starts[np.maximum(np.searchsorted(starts, cycles, side="right") - 1, 0)]
    slow = np.where((cycles >= starts[0]) & (cycles - last < 8), 1.2, 0.0)
    assert list(measure.divider_counts(time, fast, slow, 0.6)) == ratios


# ---------------------------------------------------------------- tuning curves

VCTRL = np.linspace(0.3, 0.9, 61)


def linear_bands(centres, slope=140e6):
    return np.array([centre + slope * (VCTRL - 0.6) for centre in centres])


def test_band_range_and_overlap():
    centres = 3.9e9 - 60e6 * np.arange(16)
    bands = linear_bands(centres)
    low, high = measure.band_range(VCTRL, bands, 0.3, 0.9)
    assert low == pytest.approx(centres[-1] - 42e6, rel=1e-12)
    assert high == pytest.approx(centres[0] + 42e6, rel=1e-12)
    assert measure.band_overlap_pct(VCTRL, bands, 0.3, 0.9) == pytest.approx(np.full(15, 40.0), rel=1e-9)
    assert measure.band_overlap_pct(VCTRL, bands, 0.35, 0.85) == pytest.approx(np.full(15, 100 * 10 / 60), rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_band_worst_in_both_orders(reverse):
    centres = 3.9e9 - 60e6 * np.arange(16)
    centres[3] -= 20e6
    bands = linear_bands(centres)
    bands[0] += 5e6
    bands[15] -= 7e6
    if reverse:
        bands = bands[::-1]
    low, high = measure.band_range(VCTRL, bands, 0.3, 0.9)
    assert low == pytest.approx(3.9e9 - 900e6 - 42e6 - 7e6, rel=1e-12)
    assert high == pytest.approx(3.9e9 + 42e6 + 5e6, rel=1e-12)
    overlap = measure.band_overlap_pct(VCTRL, bands, 0.3, 0.9)
    pair = 12 if reverse else 2
    assert overlap.min() == pytest.approx(100 * 4 / 80, rel=1e-9)
    assert int(np.argmin(overlap)) == pair
    assert overlap.max() == pytest.approx(100 * 44 / 40, rel=1e-9)


def test_band_gap_is_negative():
    bands = linear_bands([3.6e9, 3.5e9])
    assert measure.band_overlap_pct(VCTRL, bands, 0.3, 0.9)[0] == pytest.approx(-16.0, rel=1e-9)


def test_band_range_sees_inner_peak():
    bands = np.array([3.6e9 - 1e9 * (VCTRL - 0.6) ** 2, 3.5e9 + 0 * VCTRL])
    low, high = measure.band_range(VCTRL, bands, 0.3, 0.9)
    assert high == pytest.approx(3.6e9, rel=1e-12)
    assert low == pytest.approx(3.5e9, rel=1e-12)


@pytest.mark.parametrize("vctrl, bands, low, high", [
    (VCTRL, linear_bands([3.6e9]), 0.3, 0.9),
    (VCTRL, linear_bands([3.6e9, 3.5e9])[:, :-1], 0.3, 0.9),
    (VCTRL, linear_bands([3.6e9, 3.5e9]), 0.2, 0.9),
    (VCTRL, linear_bands([3.6e9, 3.5e9]), 0.8, 0.4),
    (VCTRL, np.where(VCTRL > 0.5, np.nan, linear_bands([3.6e9, 3.5e9])), 0.3, 0.9),
    (VCTRL, -linear_bands([3.6e9, 3.5e9]), 0.3, 0.9),
    (VCTRL[::-1], linear_bands([3.6e9, 3.5e9]), 0.3, 0.9),
    (VCTRL, [[3.6e9] * 61, [3.6e9] * 61], 0.3, 0.9),
])
def test_band_bad_input_raises(vctrl, bands, low, high):
    with pytest.raises(MeasurementError):
        measure.band_overlap_pct(vctrl, bands, low, high)


def quadratic_band(slope=140e6, curvature=50e6):
    return 3.6e9 + slope * (VCTRL - 0.6) + curvature * (VCTRL - 0.6) ** 2


@pytest.mark.parametrize("at, expected", [(0.7, 150e6), (0.6, 140e6), (0.3, 110e6), (0.9, 170e6), (0.555, 135.5e6)])
def test_kvco_at_voltage(at, expected):
    assert measure.kvco(VCTRL, quadratic_band(), at) == pytest.approx(expected, rel=1e-9)


def test_kvco_at_frequency():
    target = 3.6e9 + 140e6 * 0.1 + 50e6 * 0.01
    voltage, slope = measure.kvco_at_frequency(VCTRL, quadratic_band(), target)
    assert voltage == pytest.approx(0.7, abs=1e-5)
    assert slope == pytest.approx(150e6, rel=1e-4)
    voltage, slope = measure.kvco_at_frequency(VCTRL, quadratic_band(-140e6), 3.6e9 - 14e6 + 0.5e6)
    assert voltage == pytest.approx(0.7, abs=1e-5)
    assert slope == pytest.approx(-130e6, rel=1e-4)


def test_kvco_bad_input_raises():
    with pytest.raises(MeasurementError):
        measure.lock_voltage(VCTRL, quadratic_band(), 3.7e9)
    with pytest.raises(MeasurementError):
        measure.lock_voltage(VCTRL, 3.6e9 - 1e9 * (VCTRL - 0.6) ** 2, 3.55e9)
    with pytest.raises(MeasurementError):
        measure.kvco(VCTRL, quadratic_band(), 0.95)
    with pytest.raises(MeasurementError):
        measure.kvco(VCTRL, quadratic_band()[:-1], 0.6)
    with pytest.raises(MeasurementError):
        measure.kvco(VCTRL, quadratic_band(), 0.6, points=3, order=2)
    with pytest.raises(MeasurementError):
        measure.kvco(VCTRL, np.where(VCTRL == VCTRL[30], np.nan, quadratic_band()), 0.6)


@pytest.mark.parametrize("values", [[100e6, 130e6], [130e6, 100e6], [115e6, 130e6, 100e6], [-100e6, -130e6]])
def test_kvco_spread(values):
    assert measure.kvco_spread_pct(values) == pytest.approx(100 * 30 / 230, rel=1e-12)


@pytest.mark.parametrize("values", [[100e6], [100e6, -130e6], [0.0, 130e6], [100e6, math.nan]])
def test_kvco_spread_bad_input_raises(values):
    with pytest.raises(MeasurementError):
        measure.kvco_spread_pct(values)


# ---------------------------------------------------------------- ten-cycle check, small cases

def kinked(breaks, slopes, start=-10e-9, stop=30e-9, step=20e-12, level=0.6):
    """VCTRL as a line whose slope (V/s) changes by slopes[k] at breaks[k]."""
    time = np.arange(start, stop, step)
    value = level + 0.2e6 * (time - start)
    for moment, slope in zip(breaks, slopes):
        value = value + slope * np.maximum(time - moment, 0.0)
    return time, value


def small_case(fb_lag=0.3e-9, kink=-1e6, words=13):
    """Two cycles at ratio 29 with FB lagging REF by fb_lag and the VCTRL slope changing by kink
    (V/s) inside each REF and FB pair."""
    period = 8e-9
    ref = np.arange(4) * period
    fb = ref[:3] + fb_lag
    vco = fb[0] - 0.1e-9 + np.arange(100) * period / 29
    pulses = np.minimum(ref[:2], fb[:2]) + abs(fb_lag) / 2
    time, vctrl = kinked(pulses, [kink] * 2)
    return dict(ref_edges=ref, fb_edges=fb, words=[words] * 3, vco_edges=vco, vctrl_time=time,
                vctrl=vctrl, lock_offset=0.4e-9, floor=1e3)


def test_slope_kink_of_a_bent_line():
    time, value = kinked([1e-9], [3e6])
    assert measure.slope_kinks(time, value, [0.9e-9], [1.2e-9]) == pytest.approx([3e6], rel=1e-6)


def test_slope_kink_leaves_out_a_steady_bend():
    time = np.arange(-10e-9, 20e-9, 10e-12)
    curved = 0.6 + 1e15 * time ** 2
    assert measure.slope_kinks(time, curved, [1e-9], [1.5e-9]) == pytest.approx([0.0], abs=1e-3)


def test_slope_kink_cancels_ripple():
    time, value = kinked([1e-9], [-2e6], step=5e-12)
    value = value + 0.5e-3 * np.sin(2 * np.pi * 7.2e9 * time)
    assert measure.slope_kinks(time, value, [0.9e-9], [1.2e-9]) == pytest.approx([-2e6], rel=0.1)


def test_ten_cycle_error_from_lock_point():
    result = measure.ten_cycle_check(**small_case())
    assert list(result.counts) == [29, 29]
    assert result.errors == pytest.approx([-0.1e-9, -0.1e-9], abs=1e-18)
    assert result.kinks == pytest.approx([-1e6, -1e6], rel=1e-6)
    assert result.cycles_ok == 2
    assert measure.ten_cycle_check(**small_case(kink=1e6)).cycles_ok == 0
    assert measure.ten_cycle_check(**{**small_case(kink=1e6), "lock_offset": 0.2e-9}).cycles_ok == 2


def test_ten_cycle_fb_leading():
    result = measure.ten_cycle_check(**small_case(fb_lag=-0.5e-9))
    assert result.errors == pytest.approx([-0.9e-9, -0.9e-9], abs=1e-18)
    assert result.cycles_ok == 2


def test_ten_cycle_count_against_word():
    result = measure.ten_cycle_check(**small_case(words=12))
    assert list(result.count_ok) == [False, False]
    assert list(result.sign_ok) == [True, True]
    assert result.cycles_ok == 0


def test_ten_cycle_floor_and_zero_fail():
    assert measure.ten_cycle_check(**small_case(kink=0.0)).cycles_ok == 0
    assert measure.ten_cycle_check(**{**small_case(), "floor": 0.9e6}).cycles_ok == 2
    assert measure.ten_cycle_check(**{**small_case(), "floor": 1.1e6}).cycles_ok == 0
    exact = measure.ten_cycle_check(**{**small_case(fb_lag=0.4e-9), "lock_offset": 0.4e-9})
    assert exact.errors[0] == 0.0
    assert not exact.sign_ok[0]


def test_kink_floor_from_quiet_instants():
    time, value = kinked([2e-9, 9e-9], [1e6, -4e6])
    assert measure.kink_floor(time, value, [2e-9, 9e-9], margin=2) == pytest.approx(8e6, rel=1e-6)
    with pytest.raises(MeasurementError):
        measure.kink_floor(time, value, [2e-9, 9e-9], margin=0.5)


@pytest.mark.parametrize("change", [
    {"ref_edges": np.array([0, 16e-9, 24e-9])},
    {"fb_edges": np.array([0.3e-9, 8.3e-9, 20.3e-9])},
    {"fb_edges": np.array([0.3e-9, 4.3e-9, 8.3e-9])},
    {"ref_edges": np.array([0, 8e-9, 16e-9]), "fb_edges": np.array([0.3e-9, 8.3e-9, 21e-9])},
    {"ref_edges": np.array([0, 2e-9, 8e-9, 16e-9, 24e-9])},
    {"words": [13, 13]},
    {"words": [13, 16, 13]},
    {"words": [13, 13.5, 13]},
    {"words": [13, math.nan, 13]},
    {"vctrl_time": np.arange(-1e-9, 30e-9, 20e-12), "vctrl": np.full(1550, 0.6)},
    {"vctrl": np.full(2000, math.nan)},
    {"vctrl": np.full(1999, 0.6)},
    {"vco_edges": 1e-9 + np.arange(100) * 8e-9 / 29},
    {"lock_offset": None},
    {"lock_offset": math.nan},
    {"floor": -1.0},
    {"floor": 0.0},
])
def test_ten_cycle_bad_input_raises(change):
    with pytest.raises(MeasurementError):
        measure.ten_cycle_check(**{**small_case(), **change})


# ---------------------------------------------------------------- ten-cycle check, loop cases

RATIO = 28 + 838861.5 / 2 ** 20
SCORE_FLOOR = 0.1e6        # V/s, far under the working loop's smallest slope change (about 3e6)


def parse_case(text):
    """Edge lists and samples of one ten-cycle case file."""
    rows = csv.reader(line for line in text.splitlines() if not line.startswith("#"))
    if next(rows) != ["signal", "time_s", "value"]:
        raise ValueError("unexpected header")
    case = {name: [] for name in ("ref", "fb", "word", "vco", "vctrl_time", "vctrl", "frequency_time", "frequency")}
    single = {}
    for signal, time, value in rows:
        if signal in ("lock_offset", "start"):
            single.setdefault(signal, []).append(float(value))
        elif signal in ("ref", "vco"):
            case[signal].append(float(time))
        elif signal == "fb":
            case["fb"].append(float(time))
            case["word"].append(int(value))
        elif signal in ("vctrl", "frequency"):
            case[f"{signal}_time"].append(float(time))
            case[signal].append(float(value))
        else:
            raise ValueError(f"unknown signal {signal!r}")
    if sorted(single) != ["lock_offset", "start"] or any(len(values) != 1 for values in single.values()):
        raise ValueError(f"the case needs one lock offset and one start, not {single}")
    case = {name: np.array(values) for name, values in case.items()}
    case.update({name: values[0] for name, values in single.items()})
    return case


def load_case(name):
    return parse_case((CASES / f"ten_cycle_{name}.csv").read_text())


def check(case, floor=SCORE_FLOOR):
    return measure.ten_cycle_check(case["ref"], case["fb"], case["word"], case["vco"], case["vctrl_time"],
                                   case["vctrl"], case["lock_offset"], floor)


def corrections(case):
    counts = measure.counts_between(case["vco"], case["fb"])
    return measure.correction_check(case["ref"], case["fb"], counts, case["vco"], RATIO, case["lock_offset"],
                                    case["frequency"], case["start"])


def score(case):
    return int(np.count_nonzero(check(case).passed & corrections(case).ok))


def test_loop_case_lock_offset():
    for name in ("working", "swapped", "source_only"):
        assert load_case(name)["lock_offset"] == pytest.approx(0.4e-9, abs=10e-12)


def test_working_loop_scores_ten():
    case = load_case("working")
    result = check(case)
    assert result.count_ok.all()
    assert np.all(result.errors[:5] > 0.5e-9) and np.all(result.errors[5:] < -0.5e-9)
    assert np.all(np.sign(result.kinks) == np.sign(result.errors))
    assert corrections(case).change == pytest.approx(corrections(case).predicted, rel=0.05, abs=0.3e-12)
    assert score(case) == 10


def test_swapped_pump_scores_zero():
    result = check(load_case("swapped"))
    assert result.count_ok.all()
    assert not result.sign_ok.any()
    assert score(load_case("swapped")) == 0


def test_source_only_pump_fails_the_negative_errors():
    case = load_case("source_only")
    result = check(case)
    assert np.all(result.errors[5:] < -0.5e-9)
    assert result.sign_ok[:5].all()
    assert not result.sign_ok[5:].any()
    assert score(case) == 5


def test_late_word_fails_counts():
    case = load_case("late_word")
    result = check(case)
    changed = case["word"][1:] != case["word"][:-1]
    assert changed.sum() >= 3
    assert list(result.count_ok) == list(~changed)
    assert list(result.counts) == list(16 + case["word"][1:])
    assert score(case) == int(result.count_ok.sum())


def test_growing_errors_score_zero():
    case = load_case("growing")
    assert check(case).cycles_ok == 10
    assert not corrections(case).agree.any()
    assert score(case) == 0


@pytest.mark.parametrize("name, offset", [("stuck_high", 33e6), ("stuck_lock", 0.0)])
def test_stuck_oscillator_scores_zero(name, offset):
    case = load_case(name)
    result = corrections(case)
    assert result.start_offset == pytest.approx(offset, abs=0.3e6)
    assert result.start_ok == (offset == 0.0)
    assert check(case).cycles_ok == 10
    assert not result.ok.any()
    assert score(case) == 0


def test_loop_cases_match_generator():
    spec = importlib.util.spec_from_file_location("ten_cycle_pll", CASES / "ten_cycle_pll.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    for name in generator.CASES:
        stored, fresh = load_case(name), parse_case(generator.case_text(name))
        for key, values in stored.items():
            tolerance = {"vctrl": 1e-9, "frequency": 1.0, "start": 1.0}.get(key, 1e-15)
            assert np.shape(fresh[key]) == np.shape(values), f"{name} {key}"
            assert np.allclose(fresh[key], values, rtol=0, atol=tolerance), f"{name} {key}"


# ---------------------------------------------------------------- corrections

def small_corrections(period_scale=0.999, errors=(0.5e-9, 0.5e-9), counts=(29, 30, 29)):
    """Three cycles at N = 29.5, FB lagging by errors (s) plus the word's quantisation phase, VCO
    period scaled from the lock period, started at the lock frequency."""
    period = 8e-9
    ratio = 29.5
    vco_period = period / ratio * period_scale
    fb = [errors[0] + 0.4e-9]
    for count in counts:
        fb.append(fb[-1] + count * vco_period)
    fb = np.array(fb)
    ref = np.arange(fb.size + 1) * period
    vco = fb[0] - 0.1e-9 + np.arange(sum(counts) + 2) * vco_period
    return dict(ref_edges=ref, fb_edges=fb, counts=list(counts), vco_edges=vco, ratio=ratio, lock_offset=0.4e-9,
                predicted_frequency=np.full(len(counts), 1 / vco_period), start_frequency=ratio / period)


def test_correction_removes_quantisation():
    result = measure.correction_check(**small_corrections())
    expected = 29.5 * 8e-9 / 29.5 * 0.999 - 8e-9
    assert result.change == pytest.approx([expected] * 3, rel=1e-9)
    assert result.predicted == pytest.approx([expected] * 3, rel=1e-9)
    assert result.errors[0] == pytest.approx(0.5e-9, abs=1e-18)
    assert result.ok.all()


def test_correction_against_prediction():
    slow = {**small_corrections(period_scale=1.001), "predicted_frequency": np.full(3, 29.5 / 8e-9 / 1.001)}
    assert measure.correction_check(**slow).ok.all()
    wrong_way = {**small_corrections(period_scale=1.001), "predicted_frequency": np.full(3, 29.5 / 8e-9 / 0.999)}
    assert not measure.correction_check(**wrong_way).ok.any()
    stalled = {**small_corrections(period_scale=1.0), "predicted_frequency": np.full(3, 29.5 / 8e-9 / 0.998)}
    assert not measure.correction_check(**stalled).ok.any()
    far = {**small_corrections(), "predicted_frequency": np.full(3, 29.5 / 8e-9 / 0.99)}
    assert not measure.correction_check(**far).agree.any()
    near = {**small_corrections(), "predicted_frequency": np.full(3, 29.5 / 8e-9 / 0.9985)}
    assert measure.correction_check(**near).ok.all()


def test_correction_start_within_a_megahertz():
    lock = 29.5 / 8e-9
    assert measure.correction_check(**{**small_corrections(), "start_frequency": lock + 0.9e6}).ok.all()
    late = measure.correction_check(**{**small_corrections(), "start_frequency": lock - 1.1e6})
    assert late.start_offset == pytest.approx(-1.1e6)
    assert not late.start_ok and not late.ok.any() and late.agree.all()


def test_correction_below_resolution_fails():
    tiny = {**small_corrections(period_scale=1 + 1e-6), "predicted_frequency": np.full(3, 29.5 / 8e-9 / (1 + 1e-6))}
    assert not measure.correction_check(**tiny).ok.any()


@pytest.mark.parametrize("change", [
    {"counts": [29, 30]},
    {"counts": [29, 31, 29]},
    {"counts": [29, 29.5, 29]},
    {"predicted_frequency": np.array([3.6e9, math.nan, 3.6e9])},
    {"predicted_frequency": np.array([3.6e9, -3.6e9, 3.6e9])},
    {"start_frequency": math.nan},
    {"start_frequency": -3.6e9},
    {"ratio": None},
    {"lock_offset": math.nan},
    {"vco_edges": np.arange(10) * 1e-10},
    {"share": 1.5},
    {"floor": -1e-12},
    {"start_tolerance": 0.0},
])
def test_correction_bad_input_raises(change):
    with pytest.raises(MeasurementError):
        measure.correction_check(**{**small_corrections(), **change})


def test_fb_movement_and_model_error():
    fb = np.array([0.0, 29 * 0.27e-9, 29 * 0.27e-9 + 30 * 0.27e-9])
    assert measure.fb_movement(fb, [29, 30], 29.5, 8e-9) == pytest.approx([29.5 * 0.27e-9 - 8e-9] * 2)
    assert measure.change_error_pct([-12e-12, 10e-12], [-10e-12, 10e-12]) == pytest.approx(20.0)
    assert measure.change_error_pct([10e-12, -12e-12], [10e-12, -10e-12]) == pytest.approx(20.0)
    for model, transistors in (([1e-12], [1e-12, 2e-12]), ([1e-12], [0.0]), ([math.nan], [1e-12])):
        with pytest.raises(MeasurementError):
            measure.change_error_pct(model, transistors)
    with pytest.raises(MeasurementError):
        measure.fb_movement(fb, [29], 29.5, 8e-9)


# ---------------------------------------------------------------- model against transistors

def test_peak_deviation_of_an_overshoot():
    time = np.arange(40) * 1e-7
    error = np.where(time < 1e-6, -2e-9 + time * 2.5e-3, 0.0)
    error[5] = 0.7e-9
    assert measure.peak_deviation(time, error) == pytest.approx(2e-9)
    error[5] = -2.5e-9
    assert measure.peak_deviation(time, error) == pytest.approx(2.5e-9)


def test_model_error_in_both_orders():
    assert measure.model_error_pct([1.1, 2.0], [1.0, 2.0]) == pytest.approx(10.0)
    assert measure.model_error_pct([2.0, 1.1], [2.0, 1.0]) == pytest.approx(10.0)
    assert measure.model_error_pct([1.0, 1.5], [1.0, 2.0]) == pytest.approx(25.0)
    assert measure.model_error_pct([2.0], [1.0]) == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistors", [
    ([1.0], [1.0, 2.0]), ([1.0, math.nan], [1.0, 2.0]), ([1.0], [0.0]), ([-1.0], [1.0]), (["a"], [1.0]), ([], []),
])
def test_model_error_bad_input_raises(model, transistors):
    with pytest.raises(MeasurementError):
        measure.model_error_pct(model, transistors)


def test_peak_deviation_bad_input_raises():
    with pytest.raises(MeasurementError):
        measure.peak_deviation([0, 1, 2], [0, 1, 2])
    with pytest.raises(MeasurementError):
        measure.peak_deviation(np.arange(8), [0, 1, 2, math.nan, 0, 0, 0, 0])


# ---------------------------------------------------------------- settling

STEP = 8e-9
SETTLE_TIME = np.arange(1251) * STEP


def decay(amplitude=1e-9, tau=0.5e-6):
    return 0.4e-9 + amplitude * np.exp(-SETTLE_TIME / tau)


@pytest.mark.parametrize("amplitude", [1e-9, -1e-9])
def test_settle_of_exponential(amplitude):
    expected = 0.5e-6 * math.log(1e-9 / 50e-12)
    assert measure.settle_time(SETTLE_TIME, decay(amplitude)) == pytest.approx(expected, abs=2e-9)
    assert measure.settle_time(SETTLE_TIME, decay(amplitude), band=100e-12) == pytest.approx(
        0.5e-6 * math.log(10), abs=2e-9)


def test_settle_against_tail_mean():
    ripple = np.where(np.arange(SETTLE_TIME.size) % 2 == 0, 40e-12, -40e-12)
    expected = 0.5e-6 * math.log(1e-9 / 10e-12)
    assert measure.settle_time(SETTLE_TIME, decay() + ripple) == pytest.approx(expected, abs=2 * STEP)


def test_settle_from_start():
    error = np.where(SETTLE_TIME < 2e-6, 0.4e-9, 0.4e-9 + 1e-9 * np.exp(-(SETTLE_TIME - 2e-6) / 0.5e-6))
    expected = 0.5e-6 * math.log(1e-9 / 50e-12)
    assert measure.settle_time(SETTLE_TIME, error, start=2e-6) == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("first, second", [(300e-12, 80e-12), (80e-12, 300e-12)])
def test_settle_after_last_excursion(first, second):
    error = decay()
    error[375] += first
    error[625] += second
    assert measure.settle_time(SETTLE_TIME, error) == pytest.approx(625 * STEP, abs=STEP)


def test_settle_with_modulator_pattern():
    residue = np.random.default_rng(7).uniform(0, 278e-12, SETTLE_TIME.size + 1)
    error = decay() + np.diff(residue)
    with pytest.raises(MeasurementError):
        measure.settle_time(SETTLE_TIME, error)
    expected = 0.5e-6 * math.log(1e-9 / 50e-12) + 7.5 * STEP
    assert measure.settle_time(SETTLE_TIME, error, average=16) == pytest.approx(expected, abs=0.1e-6)


@pytest.mark.parametrize("error", [
    0.4e-9 + 1e-9 * np.cos(2 * np.pi * SETTLE_TIME / 1e-6),
    np.where(SETTLE_TIME < 6.5e-6, 0.4e-9, 0.4e-9 + 1e-9 * np.exp(-(SETTLE_TIME - 6.5e-6) / 0.5e-6)),
    np.full(SETTLE_TIME.size, 0.4e-9),
    np.where(SETTLE_TIME > 5e-6, np.nan, decay()),
    decay()[:-1],
    decay()[:3],
])
def test_settle_bad_runs_raise(error):
    with pytest.raises(MeasurementError):
        measure.settle_time(SETTLE_TIME[:len(error)] if len(error) < 10 else SETTLE_TIME, error)


def test_settle_bad_arguments_raise():
    with pytest.raises(MeasurementError):
        measure.settle_time(SETTLE_TIME, decay(), band=0.0)
    with pytest.raises(MeasurementError):
        measure.settle_time(SETTLE_TIME, decay(), average=0)
    with pytest.raises(MeasurementError):
        measure.settle_time(SETTLE_TIME, decay(), tail=1.5)


# ---------------------------------------------------------------- power

def supply_record(points=4001):
    time = np.sort(np.random.default_rng(3).uniform(0, 80e-9, points))
    time[0], time[-1] = 0.0, 80e-9
    return time, 10e-3 + 5e-3 * np.sin(2 * np.pi * 125e6 * time)


def test_mean_power():
    time, current = supply_record()
    assert measure.mean_power(time, current, 1.2) == pytest.approx(12e-3, rel=1e-4)
    assert measure.mean_power(time, current, np.full(time.size, 1.14)) == pytest.approx(11.4e-3, rel=1e-4)


def test_mean_power_over_window():
    time = np.array([0, 50e-9, 50e-9, 100e-9])
    current = np.array([0, 0, 20e-3, 20e-3])
    assert measure.mean_power(time, current, 1.2, start=40e-9, stop=60e-9) == pytest.approx(12e-3, rel=1e-9)
    assert measure.mean_power(time, current, 1.2, start=60e-9) == pytest.approx(24e-3, rel=1e-9)


def test_mean_power_bad_input_raises():
    time, current = supply_record()
    with pytest.raises(MeasurementError):
        measure.mean_power(time, -current, 1.2)
    with pytest.raises(MeasurementError):
        measure.mean_power(time, current, 1.2, start=-1e-9)
    with pytest.raises(MeasurementError):
        measure.mean_power(time, current[:-1], 1.2)
    with pytest.raises(MeasurementError):
        measure.mean_power(time, current, math.nan)
    with pytest.raises(MeasurementError):
        measure.mean_power(time, current, np.full(time.size - 1, 1.2))
