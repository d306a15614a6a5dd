# ============================================================================
# test_oscillator.py  oscillator bench measurements
# ============================================================================
import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from pllsim import oscillator
from pllsim.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
ROOT  = Path(__file__).resolve().parent.parent


def taps(name):
    data = np.genfromtxt(CASES / name, delimiter=",", names=True, skip_header=1)
    return {"time": data["time"], "v(ck0)": data["vck0"], "v(ck1)": data["vck1"], "v(ck4)": data["vck4"]}


def bench():
    spec = importlib.util.spec_from_file_location("osc_bench", ROOT / "benches" / "osc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------- taps

def test_tap_frequency():
    table = taps("osc_taps_forward.csv")
    assert oscillator.frequency(table, 0.2e-9, 1.9e-9) == pytest.approx(3.6e9, rel=1e-4)


def test_rotation_forward_and_backward():
    assert oscillator.rotation(taps("osc_taps_forward.csv"), 1.2, 0.2e-9, 1.6e-9) == pytest.approx(45.0, abs=0.5)
    assert oscillator.rotation(taps("osc_taps_backward.csv"), 1.2, 0.2e-9, 1.6e-9) == pytest.approx(315.0, abs=0.5)


def test_rotation_garbled():
    table = taps("osc_taps_forward.csv")
    del table["v(ck1)"]
    with pytest.raises(oscillator.SimulationError):
        oscillator.rotation(table, 1.2, 0.2e-9, 1.6e-9)
    flat = taps("osc_taps_forward.csv")
    flat["v(ck0)"] = np.zeros_like(flat["time"])
    with pytest.raises(MeasurementError):
        oscillator.frequency(flat, 0.2e-9, 1.6e-9)


# ---------------------------------------------------------------- swing

def test_swing_known_amplitude():
    time = np.linspace(0, 2e-9, 2001)
    sine = np.sin(2 * np.pi * 3.6e9 * time)
    assert oscillator.swing(time, 0.6 + 0.5 * sine, 0.6 - 0.5 * sine, 0, 2e-9) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.2, 0.6), (0.6, 0.2)])
def test_swing_takes_its_own_window(first, second):
    time = np.linspace(0, 2e-9, 4001)
    amplitude = np.where(time < 1e-9, first, second)
    line = amplitude * np.sin(2 * np.pi * 3.6e9 * time)
    assert oscillator.swing(time, line, -line, 0, 0.95e-9) == pytest.approx(2 * first, rel=1e-2)
    assert oscillator.swing(time, line, -line, 1.05e-9, 2e-9) == pytest.approx(2 * second, rel=1e-2)


def test_swing_garbled():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        oscillator.swing(time, np.zeros(10), np.zeros(11), 0, 1e-9)
    with pytest.raises(MeasurementError):
        oscillator.swing(time, np.zeros(11), np.zeros(11), 2e-9, 3e-9)
    with pytest.raises(MeasurementError):
        oscillator.swing(time, np.full(11, np.nan), np.zeros(11), 0, 1e-9)


# ---------------------------------------------------------------- fit

def test_fit_recovers_quadratic():
    vctrl = np.array([0.3, 0.5, 0.7, 0.9])
    frequencies = 3.6e9 + 1.4e8 * (vctrl - 0.6) - 5e7 * (vctrl - 0.6) ** 2
    coefficients = oscillator.fit(vctrl, frequencies)
    assert np.polyval(coefficients, 0.6) == pytest.approx(3.6e9, rel=1e-9)
    assert np.polyval(np.polyder(coefficients), 0.6) == pytest.approx(1.4e8, rel=1e-6)
    assert np.polyval(np.polyder(coefficients), 0.3) == pytest.approx(1.7e8, rel=1e-6)


def test_fit_garbled():
    with pytest.raises(MeasurementError):
        oscillator.fit([0.3, 0.3, 0.9], [3.5e9, 3.5e9, 3.7e9])
    with pytest.raises(MeasurementError):
        oscillator.fit([0.3, 0.6, 0.9], [3.5e9, np.nan, 3.7e9])
    with pytest.raises(MeasurementError):
        oscillator.fit([0.3, 0.6, 0.9], [3.5e9, -3.6e9, 3.7e9])
    with pytest.raises(MeasurementError):
        oscillator.fit([0.3, 0.6], [3.5e9, 3.6e9, 3.7e9])


# ---------------------------------------------------------------- schedules and sources

def test_schedule():
    steps, windows, stop = oscillator.schedule([8, 0], start=5e-9, settle=2e-9, span=1e-9)
    assert steps == [(0.0, 8), (6e-9, 0)]
    assert windows[0] == (8, 5e-9, 6e-9)
    assert windows[1][0] == 0 and windows[1][1] == pytest.approx(8e-9) and windows[1][2] == pytest.approx(9e-9)
    assert stop > windows[-1][2]
    with pytest.raises(ValueError):
        oscillator.schedule([16])


@pytest.mark.parametrize("before, after, wait", [(7, 8, 3.0e-9), (8, 9, 1.8e-9), (9, 10, 2.2e-9),
                                                 (11, 12, 2.6e-9), (8, 7, 2.6e-9), (15, 0, 1.8e-9)])
def test_settling_grows_with_the_bit_that_turns_on(before, after, wait):
    assert oscillator.settling(before, after, 1.8e-9, 0.4e-9) == pytest.approx(wait)
    steps, windows, _ = oscillator.schedule([before, after], start=5e-9, settle=1.8e-9, span=1e-9)
    assert windows[1][1] - windows[0][2] == pytest.approx(oscillator.settling(before, after, 1.8e-9))


def test_band_lines_change_only_on_code_changes():
    points = oscillator._steps([(0.0, 0.0), (6e-9, 1.2), (9e-9, 1.2), (12e-9, 0.0)], edge=50e-12)
    expected = [(0.0, 0.0), (6e-9, 0.0), (6.05e-9, 1.2), (12e-9, 1.2), (12.05e-9, 0.0)]
    assert np.allclose(points, expected, rtol=0, atol=1e-15)


def test_levels_span_the_pump_window():
    assert oscillator.levels(1.2) == pytest.approx([0.3, 0.45, 0.6, 0.75, 0.9])
    assert oscillator.levels(1.14, 3) == pytest.approx([0.3, 0.57, 0.84])
    with pytest.raises(ValueError):
        oscillator.levels(1.2, 2)
    with pytest.raises(ValueError):
        oscillator.levels(0.5)


def _phases(lines, line):
    found = {}
    for text in lines:
        match = re.match(rf"bwave{line}(\d) 0 xosc\.{line}\d i=(-?).*sin\(2\*pi\*[^*]+\*time\+(-?[0-9.]+)\)$", text)
        if match:
            found[int(match.group(1))] = (match.group(2), float(match.group(3)))
    return found


@pytest.mark.parametrize("backward, sign", [(True, 1), (False, -1)])
def test_wave_direction(backward, sign):
    lines = oscillator.wave(3.6e9, 10e-6, backward=backward)
    a, b = _phases(lines, "a"), _phases(lines, "b")
    assert sorted(a) == list(range(8)) and sorted(b) == list(range(8))
    for node in range(8):
        assert a[node][1] == pytest.approx(sign * node * math.pi / 8, abs=1e-6)
        assert a[node][0] == "" and b[node][0] == "-"


def test_noise_is_seeded():
    first, second = oscillator.noise(20e-9), oscillator.noise(20e-9)
    assert first == second and len(first) == 16
    values = np.array([float(x) for x in first[0].split("pwl(")[1].rstrip(")").split()[1::2]])
    assert np.std(values) == pytest.approx(oscillator.NOISE_SIGMA, rel=0.3)


# ---------------------------------------------------------------- bench KVCO table

def _curves(slopes):
    vctrl = np.array([0.3, 0.45, 0.6, 0.75, 0.9])
    centres = 3.92e9 * 0.989 ** np.arange(16)
    return vctrl, np.array([centre + slope * (vctrl - 0.6) for centre, slope in zip(centres, slopes)])


def test_kvco_table_known_slopes():
    vctrl, curves = _curves(np.full(16, 1.4e8))
    lines = dict(bench().kvco_lines(vctrl, curves, 0.3, 0.9))
    assert lines["kvco_b00_low_mhz_v"] == pytest.approx(140.0, rel=1e-6)
    assert lines["kvco_b15_high_mhz_v"] == pytest.approx(140.0, rel=1e-6)
    reached = [name for name in lines if name.startswith("vlock_")]
    assert reached
    for name in reached:
        code, target = re.match(r"vlock_b(\d+)_at(\d+)_v", name).groups()
        frequency = np.interp(lines[name], vctrl, curves[int(code)])
        assert frequency == pytest.approx(float(target) * 1e6, rel=1e-4)
    assert lines["kvco_lock_spread_pct"] == pytest.approx(0.0, abs=1e-6)


def test_kvco_table_sees_the_ends_of_an_s_curve():
    vctrl = np.array([0.3, 0.45, 0.6, 0.75, 0.9])
    shape = 3.6e9 + 1.6e8 * (vctrl - 0.6) - 2e8 * (vctrl - 0.6) ** 3
    curves = np.array([shape * 0.989 ** code for code in range(16)])
    lines = dict(bench().kvco_lines(vctrl, curves, 0.3, 0.9))
    assert lines["kvco_b00_low_mhz_v"] == pytest.approx(160 - 54, rel=1e-3)
    assert lines["kvco_b00_high_mhz_v"] == pytest.approx(160 - 54, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_kvco_spread_either_order(order):
    slopes = np.linspace(1.0e8, 1.6e8, 16)[::order]
    vctrl, curves = _curves(slopes)
    lines = dict(bench().kvco_lines(vctrl, curves, 0.3, 0.9))
    at_lock = [value for name, value in lines.items() if name.startswith("kvco_b") and "_at" in name]
    spread = 100 * (max(at_lock) - min(at_lock)) / (max(at_lock) + min(at_lock))
    assert lines["kvco_lock_spread_pct"] == pytest.approx(spread, rel=1e-6)
    assert spread > 1


def test_kvco_table_needs_reaching_bands():
    vctrl = np.array([0.3, 0.45, 0.6, 0.75, 0.9])
    curves = np.array([[5.0e9, 5.1e9, 5.2e9, 5.3e9, 5.4e9]] * 16)
    with pytest.raises(MeasurementError):
        bench().kvco_lines(vctrl, curves, 0.3, 0.9)


# ---------------------------------------------------------------- band choice and margins

def _ends():
    lower = 3.70e9 - 20e6 * np.arange(16)
    return np.stack([lower, lower + 150e6], axis=1)


def test_search_band_takes_the_nearest_centre():
    ends = _ends()
    assert oscillator.search_band(ends, 3.775e9) == 0
    assert oscillator.search_band(ends, 3.60e9) == 9
    assert oscillator.search_band(ends, 3.52e9) == 13
    assert oscillator.search_band(ends[:, ::-1], 3.60e9) == 9


def test_search_band_needs_a_reaching_band():
    with pytest.raises(MeasurementError):
        oscillator.search_band(_ends(), 4.2e9)
    with pytest.raises(MeasurementError):
        oscillator.search_band(_ends()[:, :1], 3.6e9)
    broken = _ends()
    broken[3, 1] = np.nan
    with pytest.raises(MeasurementError):
        oscillator.search_band(broken, 3.6e9)


# ---------------------------------------------------------------- frozen band

def test_frozen_reach_known_answer():
    # 40 MHz faster after the drift: the lower side needs 21 + 40 MHz and has 140
    case = oscillator.frozen_reach(3.60e9, 3.64e9, (3.50e9, 3.66e9), 30e6)
    assert case["drift"] == pytest.approx(40e6)
    assert case["lower"] == pytest.approx(140e6) and case["higher"] == pytest.approx(20e6)
    assert case["need_lower"] == pytest.approx(61e6) and case["need_higher"] == pytest.approx(-19e6)
    assert case["ratio"] == pytest.approx(140 / 61)


def test_frozen_reach_slower_band_uses_the_higher_side():
    case = oscillator.frozen_reach(3.60e9, 3.56e9, (3.54e9, 3.70e9), 30e6)
    assert case["drift"] == pytest.approx(-40e6)
    assert case["ratio"] == pytest.approx(140 / 61)
    assert oscillator.frozen_reach(3.60e9, 3.56e9, (3.70e9, 3.54e9), 30e6)["ratio"] == pytest.approx(140 / 61)


def test_frozen_reach_both_sides_limit():
    # a drift below the residual leaves a need on both sides
    case = oscillator.frozen_reach(3.60e9, 3.61e9, (3.57e9, 3.65e9), 30e6)
    assert case["need_lower"] == pytest.approx(31e6) and case["need_higher"] == pytest.approx(11e6)
    assert case["ratio"] == pytest.approx(min(40 / 31, 40 / 11))
    case = oscillator.frozen_reach(3.60e9, 3.61e9, (3.65e9, 3.58e9), 30e6)
    assert case["ratio"] == pytest.approx(30 / 31)


def test_frozen_reach_outside_the_window_fails():
    # calibration VCTRL beyond the running window: the band starts past its own end
    case = oscillator.frozen_reach(3.60e9, 3.56e9, (3.45e9, 3.55e9), 30e6)
    assert case["ratio"] < 0


def test_frozen_reach_garbled():
    with pytest.raises(MeasurementError):
        oscillator.frozen_reach(3.60e9, float("nan"), (3.5e9, 3.7e9), 30e6)
    with pytest.raises(MeasurementError):
        oscillator.frozen_reach(3.60e9, 3.6e9, (3.5e9,), 30e6)
    with pytest.raises(MeasurementError):
        oscillator.frozen_reach(3.60e9, 3.6e9, (3.5e9, 3.7e9), 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_least_reach_either_order(order):
    cases = [dict(ratio=1.4, code=3), dict(ratio=0.9, code=7), dict(ratio=2.0, code=5)][::order]
    assert oscillator.least_reach(cases)["code"] == 7
    with pytest.raises(MeasurementError):
        oscillator.least_reach([])


def test_lock_point_on_a_lopsided_curve():
    vctrl = np.array([0.3, 0.5, 0.7, 0.9])
    curve = 3.5e9 + 4e8 * np.sqrt(vctrl - 0.2)
    target = 3.5e9 + 4e8 * np.sqrt(0.42)
    assert oscillator.lock_point(vctrl, curve, target) == pytest.approx(0.62, abs=0.01)
    assert oscillator.lock_point(vctrl, curve, curve[1]) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        oscillator.lock_point(vctrl, curve, 3.4e9)
    with pytest.raises(MeasurementError):
        oscillator.lock_point(vctrl, curve[:3], target)


def test_sweep_steps_vctrl_with_the_band_lines():
    steps, _, _ = oscillator.schedule([9, 6, 4])
    control = [(time, level) for (time, _), level in zip(steps, (0.4, 0.6, 0.8))]
    lines = oscillator.oscillator(1.2, control, steps)
    source = next(line for line in lines if line.startswith("vctl "))
    points = [float(value) for value in source[source.index("pwl(") + 4:-1].split()]
    assert points[1] == pytest.approx(0.4) and points[-1] == pytest.approx(0.8)
    assert points[-2] == pytest.approx(steps[2][0] + oscillator.EDGE)


def test_divider_tap_carries_the_cml_stage():
    lines = oscillator.oscillator(1.14, 0.5, [(0.0, 6)])
    stage = [line for line in lines if line.endswith(" cml_div23")]
    assert len(stage) == 1 and stage[0].split()[1:5] == ["divp", "divn", "0", "vdd_div"]
    assert not any(line.startswith("c") and " divp " in line for line in lines)
    assert "vdiv vdd_div 0 1.14" in lines


def test_curves_of_sorts_runs_by_code():
    runs = [[dict(code=2, frequency=3.5e9), dict(code=0, frequency=3.7e9)],
            [dict(code=0, frequency=3.8e9), dict(code=2, frequency=3.6e9)]]
    assert oscillator.curves_of(runs, [0, 2]).tolist() == [[3.7e9, 3.8e9], [3.5e9, 3.6e9]]
    with pytest.raises(MeasurementError):
        oscillator.curves_of(runs, [0, 1])


def _turning(turn, stop=8e-9):
    """Taps whose rotation is 315 degrees before turn and 45 after."""
    time = np.arange(0.0, stop, 2e-12)
    phase = 2 * np.pi * 3.6e9 * time
    lag = np.where(time < turn, -np.pi / 4, np.pi / 4)
    return {"time": time, "v(ck0)": 0.6 + 0.6 * np.sin(phase), "v(ck1)": 0.6 + 0.6 * np.sin(phase - lag)}


@pytest.mark.parametrize("turn", [3e-9, 5e-9])
def test_turned_finds_the_lasting_turn(turn):
    assert oscillator.turned(_turning(turn), 1.2, 0.0, 8e-9) == pytest.approx(turn)


def test_turned_reports_a_held_backward_wave():
    assert oscillator.turned(_turning(9e-9), 1.2, 0.0, 8e-9) == pytest.approx(8e-9)


def test_kvco_table_of_chosen_bands_on_four_levels():
    vctrl = np.array([0.3, 0.5, 0.7, 0.9])
    curves = np.array([3.60e9 + 2.4e8 * (vctrl - 0.6), 3.52e9 + 1.2e8 * (vctrl - 0.6)])
    lines = dict(bench().kvco_lines(vctrl, curves, 0.3, 0.9, codes=[9, 13]))
    assert lines["kvco_b09_at3600_mhz_v"] == pytest.approx(240.0, rel=1e-6)
    assert lines["kvco_b13_at3520_mhz_v"] == pytest.approx(120.0, rel=1e-6)
    assert lines["vlock_b09_at3600_v"] == pytest.approx(0.6, abs=1e-9)
    assert not any(name.startswith("kvco_b00") for name in lines)
    assert lines["kvco_lock_spread_pct"] > 30


def test_bank_step():
    assert bench().bank_step(_ends()) == pytest.approx(20e6)
    assert bench().bank_step(_ends()[::-1]) == pytest.approx(20e6)


def test_band_edges_and_overlap():
    f_low, f_high, overlaps = bench().band_edges(_ends())
    assert f_low == pytest.approx(3.40e9) and f_high == pytest.approx(3.85e9)
    assert overlaps == pytest.approx(np.full(15, 100 * 130 / 20))
    gapped = _ends()
    gapped[5] += 200e6
    assert bench().band_edges(gapped)[2].min() < 0
    assert bench().band_edges(_ends()[:, ::-1])[2] == pytest.approx(overlaps)
    with pytest.raises(MeasurementError):
        bench().band_edges(_ends()[:1])


def test_kvco_table_keeps_the_chosen_lock_points():
    vctrl = np.array([0.3, 0.5, 0.7, 0.9])
    curves = np.array([3.60e9 + 3.0e8 * (vctrl - 0.6), 3.56e9 + 1.5e8 * (vctrl - 0.6)])
    lines = dict(bench().kvco_lines(vctrl, curves, 0.3, 0.9, codes=[9, 10], chosen={3.52e9: 10, 3.60e9: 9}))
    assert "kvco_b09_at3520_mhz_v" not in lines and "kvco_b10_at3600_mhz_v" not in lines
    assert lines["kvco_lock_spread_pct"] == pytest.approx(100 * 150 / 450, rel=1e-6)


@pytest.mark.parametrize("frequency", [3.27e9, 3.95e9])
def test_frequency_in_a_short_window(frequency):
    time = np.arange(0.0, 3e-9, 2e-12)
    phase = 2 * np.pi * frequency * time + 0.3
    table = {"time": time, "v(ck0)": 0.6 + 0.5 * np.sin(phase), "v(ck4)": 0.6 - 0.5 * np.sin(phase)}
    for start in np.arange(1e-9, 1.3e-9, 0.05e-9):
        assert oscillator.frequency(table, start, start + 0.5e-9) == pytest.approx(frequency, rel=2e-3)
    with pytest.raises(MeasurementError):
        oscillator.frequency(table, 1e-9, 1.2e-9)


# ---------------------------------------------------------------- bench conditions

class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


def _condition(codes, shift=0.0):
    """A bench condition whose end runs over codes read _ends() moved by shift."""
    condition = bench().Condition("cold", 1.26, -40)
    condition.codes = sorted(codes)
    condition.end_jobs = [Done([dict(code=code, frequency=_ends()[code][side] + shift) for code in codes])
                          for side in (0, 1)]
    return condition


def test_condition_picks_bands_from_a_subset():
    condition = _condition(range(2, 15))
    condition.take_ends()
    whole = _condition(range(16))
    whole.take_ends()
    assert condition.chosen == whole.chosen
    assert np.isnan(condition.ends[0]).all() and condition.ends[5] == pytest.approx(_ends()[5])


def test_condition_refuses_a_pick_at_the_edge_of_its_subset():
    chosen = _condition(range(16))
    chosen.take_ends()
    edge = max(chosen.chosen.values())
    condition = _condition(range(edge - 4, edge + 1))
    with pytest.raises(MeasurementError):
        condition.take_ends()


def test_condition_judges_the_frozen_bands_at_the_other_end():
    module = bench()
    cold = _condition(range(16))
    cold.take_ends()
    cold.lock = {target: 0.6 for target in module.TARGETS}
    hot = _condition(range(16), shift=-40e6)
    hot.name, hot.supply, hot.temp = "hot", 1.14, 125
    hot.take_ends()
    hot.frozen_order = sorted(module.TARGETS, key=lambda target: -cold.chosen[target])
    hot.frozen_job = Done([dict(frequency=target - 40e6) for target in hot.frozen_order])
    cases = hot.take_frozen(cold)
    assert [case["target"] for case in cases] == hot.frozen_order
    for case in cases:
        assert case["drift"] == pytest.approx(-40e6) and case["tag"] == "cold_hot"
        lowest, highest = sorted(hot.ends[case["code"]])
        assert case["higher"] == pytest.approx(highest - case["target"] + 40e6)
        # 0.7 of a 20 MHz step is less than the drift, so only the higher side needs reach
        assert case["ratio"] == pytest.approx(case["higher"] / (0.7 * 20e6 + 40e6))


def uneven_taps(frequency, share, stop=3e-9):
    """ck0 - ck4 whose high half lasts share of each period, as under mismatch."""
    time = np.linspace(0.0, stop, 60001)
    phase = (frequency * time) % 1.0
    # a ramp up in the first share of the period and down in the rest crosses zero at 0 and share
    difference = np.where(phase < share, np.sin(np.pi * phase / share), -np.sin(np.pi * (phase - share) / (1 - share)))
    return {"time": time, "v(ck0)": 0.5 * difference, "v(ck4)": -0.5 * difference}


@pytest.mark.parametrize("start", [0.1e-9, 0.23e-9, 0.37e-9, 0.51e-9])
def test_rising_edges_time_uneven_halves(start):
    table = uneven_taps(3.6e9, 0.46)
    assert oscillator.frequency(table, start, start + 1e-9, ("rising",)) == pytest.approx(3.6e9, rel=1e-5)
    # both edges read off by a share of the uneven half period in some windows
    readings = [oscillator.frequency(table, begin, begin + 1e-9) for begin in np.linspace(0.1e-9, 0.4e-9, 13)]
    assert max(abs(reading / 3.6e9 - 1) for reading in readings) > 1e-3


def test_rising_edges_need_three():
    table = uneven_taps(3.6e9, 0.46)
    with pytest.raises(MeasurementError):
        oscillator.frequency(table, 0.1e-9, 0.5e-9, ("rising",))
