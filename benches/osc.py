# ============================================================================
# osc.py  oscillator bench: bands, tuning and drift
# ============================================================================
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import measure, ngspice, oscillator, report  # noqa: E402
from pllsim.report import cpu_minutes, note, say  # noqa: E402

TARGETS    = (3.52e9, 3.60e9, 3.68e9)
MIDDLE     = 3.60e9
ORDER      = tuple(range(oscillator.BANDS - 1, -1, -1))   # descending: only low bits turn on
INNER      = 0.1                                          # inner levels at mid window +- INNER
DRIFT      = (("cold", -40, 1.26), ("hot", 125, 1.14))   # ends of the ranges at the corner's process
SPREAD     = 3                                            # bands either side of the corner's choices


def write_tuning(path, results):
    """Every window as a point of its band's curve, in order of band and vctrl."""
    points = sorted((result["code"], result["vctrl"], result["frequency"]) for result in results)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "f_ghz"])
        for code, voltage, value in points:
            writer.writerow([code, f"{voltage:.4f}", f"{value / 1e9:.6f}"])


def write_windows(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "f_ghz", "swing_v", "rotation_deg", "power_mw"])
        for result in results:
            writer.writerow([result["code"], f"{result['vctrl']:.4f}", f"{result['frequency'] / 1e9:.6f}",
                             f"{result['swing']:.4f}", f"{result['rotation']:.2f}", f"{result['power'] * 1e3:.3f}"])


def fit_shape(count):
    """Points and order of the KVCO fit for a curve of count levels."""
    points = min(count, 5)
    return dict(points=points, order=min(3, points - 2))


def kvco_lines(vctrl, curves, low, high, codes=None, chosen=None):
    """KVCO of each band at both window ends and at each output frequency it reaches.
    Rows of curves belong to codes (every band when codes is None). With chosen
    (target: code) the lock points are only those of the chosen bands."""
    codes = range(len(curves)) if codes is None else codes
    shape = fit_shape(len(vctrl))
    lines, at_lock = [], []
    for code, curve in zip(codes, curves):
        lines.append((f"kvco_b{code:02d}_low_mhz_v", measure.kvco(vctrl, curve, low, **shape) / 1e6))
        lines.append((f"kvco_b{code:02d}_high_mhz_v", measure.kvco(vctrl, curve, high, **shape) / 1e6))
        for target in TARGETS:
            if not curve.min() <= target <= curve.max():
                continue
            if chosen is not None and chosen.get(target) != code:
                continue
            voltage, slope = measure.kvco_at_frequency(vctrl, curve, target, **shape)
            tag = f"b{code:02d}_at{target / 1e6:.0f}"
            lines.append((f"vlock_{tag}_v", voltage))
            lines.append((f"kvco_{tag}_mhz_v", slope / 1e6))
            at_lock.append(slope)
    if len(at_lock) < 2:
        raise measure.MeasurementError("fewer than two lock points reach the output frequencies")
    lines.append(("kvco_lock_spread_pct", measure.kvco_spread_pct(at_lock)))
    return lines


def band_edges(ends):
    """Lowest and highest frequency that the bands reach, and the overlap of each
    adjacent pair in percent of the step between their window centres (a gap is
    negative). ends holds each band's frequencies at both window ends."""
    ends = np.asarray(ends, dtype=float)
    if ends.ndim != 2 or ends.shape[0] < 2 or ends.shape[1] != 2 or not np.all(np.isfinite(ends)):
        raise measure.MeasurementError("window ends must be a finite [band, 2] table of two bands or more")
    lower, upper = ends.min(axis=1), ends.max(axis=1)
    overlap = np.minimum(upper[:-1], upper[1:]) - np.maximum(lower[:-1], lower[1:])
    step = np.abs(np.diff((lower + upper) / 2))
    if np.any(step == 0):
        raise measure.MeasurementError("two adjacent bands share a centre, so their step is zero")
    return float(lower.min()), float(upper.max()), 100.0 * overlap / step


def bank_step(ends):
    """Mean step between the window centres of adjacent bands (Hz)."""
    centres = np.asarray(ends, dtype=float).mean(axis=1)
    return float(np.mean(np.abs(np.diff(centres))))


class Condition:
    """Bands of one supply and temperature at the corner's process: window ends of
    every band, the band that a search picks for each target and its lock VCTRL."""

    def __init__(self, name, supply, temp):
        self.name, self.supply, self.temp = name, supply, temp
        self.low, self.high = oscillator.MARGIN, supply - oscillator.MARGIN

    def run_ends(self, pool, folder, codes=ORDER):
        self.codes = sorted(codes)
        self.end_jobs = [pool.submit(oscillator.sweep, self.supply, voltage, sorted(codes, reverse=True), folder,
                                     f"{self.name}_end{index}", self.temp)
                         for index, voltage in enumerate((self.low, self.high))]

    def take_ends(self):
        """Window ends, indexed by code, and the search's picks. A pick at an edge of
        the swept codes that is not band 0 or 15 could hide a nearer centre outside,
        so it raises."""
        self.end_runs = [job.result() for job in self.end_jobs]
        swept = oscillator.curves_of(self.end_runs, self.codes)
        self.ends = np.full((oscillator.BANDS, 2), np.nan)
        self.ends[self.codes] = swept
        self.chosen = {target: self.codes[oscillator.search_band(swept, target)] for target in TARGETS}
        for target, code in self.chosen.items():
            if code in (self.codes[0], self.codes[-1]) and code not in (0, oscillator.BANDS - 1):
                raise measure.MeasurementError(f"{self.name}: band {code} for {target / 1e9:.2f} GHz is at the edge "
                                               f"of the swept bands {self.codes[0]}-{self.codes[-1]}")
        self.step = bank_step(swept)

    def run_inner(self, pool, folder, levels):
        self.levels = list(levels)
        self.visited = [self.chosen[MIDDLE]] + sorted(set(self.chosen.values()) - {self.chosen[MIDDLE]})
        self.inner_jobs = [pool.submit(oscillator.sweep, self.supply, voltage, self.visited, folder,
                                       f"{self.name}_inner{index}", self.temp)
                           for index, voltage in enumerate(self.levels)]

    def take_inner(self):
        self.inner_runs = [job.result() for job in self.inner_jobs]
        self.vctrl = np.array([self.low, *self.levels, self.high])
        self.curves = np.array([[self.ends[code][0], *oscillator.curves_of(self.inner_runs, [code])[0],
                                 self.ends[code][1]] for code in self.visited])
        self.lock = {target: oscillator.lock_point(self.vctrl, self.curves[self.visited.index(code)], target)
                     for target, code in self.chosen.items()}

    def run_frozen(self, pool, folder, calibrated):
        """The bands that calibrated picked, each at its lock VCTRL there, in one run here."""
        order = sorted(TARGETS, key=lambda target: -calibrated.chosen[target])
        codes = [calibrated.chosen[target] for target in order]
        voltages = [calibrated.lock[target] for target in order]
        self.frozen_order = order
        self.frozen_job = pool.submit(oscillator.sweep, self.supply, voltages, codes, folder,
                                      f"{calibrated.name}_to_{self.name}", self.temp)

    def take_frozen(self, calibrated):
        """frozen_reach of each target for a band calibrated there and run here."""
        cases = []
        for target, result in zip(self.frozen_order, self.frozen_job.result()):
            code = calibrated.chosen[target]
            case = oscillator.frozen_reach(target, result["frequency"], self.ends[code], calibrated.step)
            case.update(target=target, code=code, lock=calibrated.lock[target], tag=f"{calibrated.name}_{self.name}")
            cases.append(case)
        return cases


def corner_condition(vdd):
    """The drift condition that the corner itself is, if any."""
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    for name, condition_temp, supply in DRIFT:
        if temp == condition_temp and abs(vdd - supply) < 1e-6:
            return name
    return None


def main():
    vdd = ngspice.vdd()
    folder = ngspice.work_folder()
    same = corner_condition(vdd)
    corner = Condition(same or "corner", vdd, None)
    middle = (corner.low + corner.high) / 2
    conditions = {name: corner if name == same else Condition(name, supply, temp) for name, temp, supply in DRIFT}
    others = [condition for condition in conditions.values() if condition is not corner]

    with ThreadPoolExecutor(oscillator.WORKERS) as pool:
        # window ends: every band at the corner, the bands near its picks at the other conditions
        corner.run_ends(pool, folder)
        corner.take_ends()
        band = corner.chosen[MIDDLE]
        picks = corner.chosen.values()
        near = range(max(0, min(picks) - SPREAD), min(oscillator.BANDS - 1, max(picks) + SPREAD) + 1)
        for condition in others:
            condition.run_ends(pool, folder, near)

        # backward start in the band that serves 3.60 GHz
        frequency = float(corner.ends[band].mean())
        full = float(np.mean([result["swing"] for run in corner.end_runs for result in run if result["code"] == band]))
        backward = pool.submit(oscillator.start_from_backward, vdd, middle, band, frequency, full, folder,
                               stop=oscillator.HOLD, history=True)

        # inner levels of the chosen bands; the first window closes a kick start
        corner.run_inner(pool, folder, (middle - INNER, middle + INNER))
        for condition in others:
            condition.take_ends()
            condition.run_inner(pool, folder, [(condition.low + condition.high) / 2])
        for condition in [corner] + others:
            condition.take_inner()

        # each condition's bands frozen and run at the other
        cold, hot = conditions["cold"], conditions["hot"]
        hot.run_frozen(pool, folder, cold)
        cold.run_frozen(pool, folder, hot)
        cases = hot.take_frozen(cold) + cold.take_frozen(hot)
        rotation_backward, release_share, turn = backward.result()

    everything = [result for run in corner.end_runs + corner.inner_runs for result in run]
    write_tuning(folder / "osc_tuning.csv", everything)
    write_windows(folder / "osc_windows.csv", everything)

    f_low, f_high, overlaps = band_edges(corner.ends)
    kvcos = kvco_lines(corner.vctrl, corner.curves, corner.low, corner.high, corner.visited, corner.chosen)
    windows = [result for run in corner.inner_runs for result in run]
    power = np.mean([result["power"] for run in corner.end_runs for result in run])
    plate = max(result["plate"] for result in everything)
    worst = oscillator.least_reach(cases)

    say("f_low_ghz", f_low / 1e9)
    say("f_high_ghz", f_high / 1e9)
    for value in overlaps:
        say("overlap_pct", value, 4)
    say("rotation_deg", corner.inner_runs[0][0]["rotation"], 4)
    say("rotation_deg", rotation_backward, 4)
    say("backward_release_share", release_share, 3)
    say("backward_turn_ns", turn * 1e9, 3)
    for target, code in corner.chosen.items():
        say(f"band_at{target / 1e6:.0f}", code)
    for name, value in kvcos:
        say(name, value, 4)
    for target, code in corner.chosen.items():
        share = np.mean([result["power"] for result in windows if result["code"] == code])
        say(f"power_at{target / 1e6:.0f}_mw", share * 1e3, 4)
    say("power_mw", power * 1e3, 4)
    say("plate_max_v", plate, 4)
    say("step_mhz", corner.step / 1e6, 4)
    for case in cases:
        tag = f"{case['tag']}_at{case['target'] / 1e6:.0f}"
        say(f"band_{tag}", case["code"])
        say(f"vlock_{tag}_v", case["lock"], 4)
        say(f"drift_{tag}_mhz", case["drift"] / 1e6, 4)
        say(f"reach_lower_{tag}_mhz", case["lower"] / 1e6, 4)
        say(f"reach_higher_{tag}_mhz", case["higher"] / 1e6, 4)
        say(f"frozen_reach_{tag}", case["ratio"], 4)
    note(f"least frozen reach: band {worst['code']} calibrated {worst['tag'].replace('_', ' and run ')} "
         f"at {worst['target'] / 1e9:.2f} GHz")
    say("frozen_reach", worst["ratio"], 4)
    say("cpu_min", cpu_minutes(), 4)


if __name__ == "__main__":
    report.run(main, "osc")
