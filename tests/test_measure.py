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

def small_case(fb_lag=0.3e-9, vctrl_step=-1e-3, words=13):
    """Two cycles at ratio 29 with FB lagging REF by fb_lag and VCTRL moving by vctrl_step a cycle."""
    period = 8e-9
    ref = np.arange(4) * period
    fb = ref[:3] + fb_lag
    vco = fb[0] - 0.1e-9 + np.arange(100) * period / 29
    vctrl_time = ref + period / 2 - period
    vctrl = 0.6 + vctrl_step * np.arange(4)
    return dict(ref_edges=ref, fb_edges=fb, words=[words] * 3, vco_edges=vco, vctrl_time=vctrl_time,
                vctrl=vctrl, lock_offset=0.4e-9)


def test_ten_cycle_error_from_lock_point():
    result = measure.ten_cycle_check(**small_case())
    assert list(result.counts) == [29, 29]
    assert result.errors == pytest.approx([-0.1e-9, -0.1e-9], abs=1e-18)
    assert result.vctrl_steps == pytest.approx([-1e-3, -1e-3])
    assert result.cycles_ok == 2
    assert measure.ten_cycle_check(**small_case(vctrl_step=1e-3)).cycles_ok == 0
    assert measure.ten_cycle_check(**{**small_case(vctrl_step=1e-3), "lock_offset": 0.2e-9}).cycles_ok == 2


def test_ten_cycle_fb_leading():
    result = measure.ten_cycle_check(**small_case(fb_lag=-0.5e-9))
    assert result.errors == pytest.approx([-0.9e-9, -0.9e-9], abs=1e-18)
    assert result.cycles_ok == 2


def test_ten_cycle_count_against_word():
    result = measure.ten_cycle_check(**small_case(words=12))
    assert list(result.count_ok) == [False, False]
    assert list(result.sign_ok) == [True, True]
    assert result.cycles_ok == 0


def test_ten_cycle_zero_change_fails():
    assert measure.ten_cycle_check(**small_case(vctrl_step=0.0)).cycles_ok == 0
    exact = measure.ten_cycle_check(**{**small_case(fb_lag=0.4e-9, vctrl_step=0.0), "lock_offset": 0.4e-9})
    assert exact.errors[0] == 0.0
    assert not exact.sign_ok[0]


@pytest.mark.parametrize("change", [
    {"ref_edges": np.array([0, 16e-9, 24e-9])},
    {"fb_edges": np.array([0.3e-9, 8.3e-9, 20.3e-9])},
    {"fb_edges": np.array([0.3e-9, 4.3e-9, 8.3e-9])},
    {"ref_edges": np.array([0, 8e-9, 16e-9]), "fb_edges": np.array([0.3e-9, 8.3e-9, 21e-9])},
    {"words": [13, 13]},
    {"words": [13, 16, 13]},
    {"words": [13, 13.5, 13]},
    {"words": [13, math.nan, 13]},
    {"vctrl_time": np.array([-4e-9, 4e-9]), "vctrl": np.array([0.6, 0.599])},
    {"vctrl_time": np.array([-4e-9, 12e-9, 20e-9]), "vctrl": np.array([0.6, 0.598, 0.597])},
    {"vctrl": np.array([0.6, math.nan, 0.598, 0.597])},
    {"vctrl": np.array([0.6, 0.599, 0.598])},
    {"vco_edges": 1e-9 + np.arange(100) * 8e-9 / 29},
    {"lock_offset": None},
    {"lock_offset": math.nan},
])
def test_ten_cycle_bad_input_raises(change):
    with pytest.raises(MeasurementError):
        measure.ten_cycle_check(**{**small_case(), **change})


# ---------------------------------------------------------------- ten-cycle check, loop cases

def parse_case(text):
    """Edge lists and samples of one ten-cycle case file."""
    rows = csv.reader(line for line in text.splitlines() if not line.startswith("#"))
    if next(rows) != ["signal", "time_s", "value"]:
        raise ValueError("unexpected header")
    case = {name: [] for name in ("ref", "fb", "word", "vco", "vctrl_time", "vctrl", "pump_time", "pump",
                                  "frequency_time", "frequency")}
    offsets = []
    for signal, time, value in rows:
        if signal == "lock_offset":
            offsets.append(float(value))
        elif signal in ("ref", "vco"):
            case[signal].append(float(time))
        elif signal == "fb":
            case["fb"].append(float(time))
            case["word"].append(int(value))
        elif signal in ("vctrl", "pump", "frequency"):
            case[f"{signal}_time"].append(float(time))
            case[signal].append(float(value))
        else:
            raise ValueError(f"unknown signal {signal!r}")
    if len(offsets) != 1:
        raise ValueError(f"{len(offsets)} lock offsets")
    case = {name: np.array(values) for name, values in case.items()}
    case["lock_offset"] = offsets[0]
    return case


def load_case(name):
    return parse_case((CASES / f"ten_cycle_{name}.csv").read_text())


def check(case, node="vctrl"):
    return measure.ten_cycle_check(case["ref"], case["fb"], case["word"], case["vco"], case[f"{node}_time"],
                                   case[node], case["lock_offset"])


def test_loop_case_lock_offset():
    for name in ("working", "swapped", "negative"):
        assert load_case(name)["lock_offset"] == pytest.approx(0.4e-9, abs=2e-12)


@pytest.mark.xfail(strict=True, reason="VCTRL sampled once a cycle follows the proportional path, which peaks near "
                                       "the tenth cycle after the step: the working loop scores 8 of 10 at N = 29.44")
def test_working_loop_vctrl_once_a_cycle():
    assert check(load_case("working")).cycles_ok == 10


def test_working_loop_counts_and_early_signs():
    result = check(load_case("working"))
    assert result.count_ok.all()
    assert result.sign_ok[:8].all()
    assert np.all(result.errors > 0.5e-9)


def test_working_loop_pump_node_across_pulse():
    result = check(load_case("working"), node="pump")
    assert result.cycles_ok == 10
    assert np.all(result.vctrl_steps > 0)


@pytest.mark.parametrize("node", ["vctrl", "pump"])
def test_swapped_pump(node):
    result = check(load_case("swapped"), node)
    assert result.count_ok.all()
    assert not result.sign_ok.any()
    assert result.cycles_ok == 0


@pytest.mark.parametrize("node", ["vctrl", "pump"])
def test_negative_step(node):
    result = check(load_case("negative"), node)
    assert np.all(result.errors < -0.5e-9)
    assert np.all(result.vctrl_steps < 0)
    assert result.cycles_ok == 10


def test_late_word_fails_counts():
    case = load_case("late_word")
    result = check(case, "pump")
    changed = case["word"][1:] != case["word"][:-1]
    assert changed.sum() >= 3
    assert list(result.count_ok) == list(~changed)
    assert list(result.counts) == list(16 + case["word"][1:])
    assert result.cycles_ok == int(result.count_ok.sum())


def test_loop_cases_match_generator():
    spec = importlib.util.spec_from_file_location("ten_cycle_pll", CASES / "ten_cycle_pll.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    for name in generator.CASES:
        stored, fresh = load_case(name), parse_case(generator.case_text(name))
        for key, values in stored.items():
            tolerance = {"vctrl": 1e-9, "pump": 1e-9, "frequency": 1.0}.get(key, 1e-15)
            assert np.shape(fresh[key]) == np.shape(values), f"{name} {key}"
            assert np.allclose(fresh[key], values, rtol=0, atol=tolerance), f"{name} {key}"


# ---------------------------------------------------------------- corrections toward lock

RATIO = 29.44


def corrections(case):
    counts = measure.counts_between(case["vco"], case["fb"])
    return measure.correction_check(case["ref"], case["fb"], counts, case["vco"], RATIO, case["lock_offset"],
                                    case["frequency"])


def test_working_loop_corrects_every_cycle():
    result = corrections(load_case("working"))
    assert result.ok.all()
    assert np.all(result.change < 0)
    assert result.change == pytest.approx(result.predicted, rel=0.05)


def test_negative_step_corrects_every_cycle():
    result = corrections(load_case("negative"))
    assert result.ok.all()
    assert np.all(result.change > 0)


@pytest.mark.parametrize("name", ["growing", "swapped"])
def test_growing_errors_score_zero(name):
    case = load_case(name)
    assert not corrections(case).ok.any()
    if name == "growing":
        assert check(case, "pump").cycles_ok == 10


def small_corrections(period_scale=0.999, errors=(0.5e-9, 0.5e-9), counts=(29, 30, 29)):
    """Three cycles at N = 29.5, FB lagging by errors (s) plus the word's quantisation phase, VCO
    period scaled from the lock period."""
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
                predicted_frequency=np.full(len(counts), 1 / vco_period))


def test_correction_removes_quantisation():
    result = measure.correction_check(**small_corrections())
    expected = 29.5 * 8e-9 / 29.5 * 0.999 - 8e-9
    assert result.change == pytest.approx([expected] * 3, rel=1e-9)
    assert result.errors[0] == pytest.approx(0.5e-9, abs=1e-18)
    assert result.ok.all()


def test_correction_wrong_way_or_far_from_prediction_fails():
    assert not measure.correction_check(**small_corrections(period_scale=1.001)).ok.any()
    stalled = {**small_corrections(period_scale=1.0), "predicted_frequency": np.full(3, 29.5 / 8e-9 / 0.998)}
    assert not measure.correction_check(**stalled).ok.any()
    far = {**small_corrections(), "predicted_frequency": np.full(3, 29.5 / 8e-9 / 0.99)}
    assert not measure.correction_check(**far).toward.any()
    near = {**small_corrections(), "predicted_frequency": np.full(3, 29.5 / 8e-9 / 0.9985)}
    assert measure.correction_check(**near).ok.all()


def test_correction_zero_error_fails():
    exact = {**small_corrections(), "lock_offset": 0.9e-9}
    result = measure.correction_check(**exact)
    assert result.errors[0] == pytest.approx(0.0, abs=1e-18)
    assert not result.ok[0]


@pytest.mark.parametrize("change", [
    {"counts": [29, 30]},
    {"counts": [29, 31, 29]},
    {"counts": [29, 29.5, 29]},
    {"predicted_frequency": np.array([3.6e9, math.nan, 3.6e9])},
    {"predicted_frequency": np.array([3.6e9, -3.6e9, 3.6e9])},
    {"ratio": None},
    {"lock_offset": math.nan},
    {"vco_edges": np.arange(10) * 1e-10},
    {"share": 1.5},
    {"floor": -1e-12},
])
def test_correction_bad_input_raises(change):
    with pytest.raises(MeasurementError):
        measure.correction_check(**{**small_corrections(), **change})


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
