# ============================================================================
# osc.py  oscillator bench: bands, overlap, KVCO, rotation and drift
# ============================================================================
import csv
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import measure, ngspice, oscillator  # noqa: E402

TARGETS    = (3.52e9, 3.60e9, 3.68e9)
MIDDLE     = 3.60e9
ORDER      = tuple(range(oscillator.BANDS - 1, -1, -1))   # descending: only low bits turn on
FIRST      = 6e-9                                         # band 15 reaches 0.9 of full swing in 5.5 ns at slow
INNER      = 0.1                                          # inner levels at mid window +- INNER
DRIFT      = ((-40, 1.26), (125, 1.14))                   # frozen band: cold at high supply, hot at low
RESIDUAL   = 0.7                                          # search residual in bank steps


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


def main():
    vdd = ngspice.vdd()
    folder = ngspice.work_folder()
    low, high = oscillator.MARGIN, vdd - oscillator.MARGIN
    middle = (low + high) / 2
    inner = (middle - INNER, middle + INNER)

    with ThreadPoolExecutor(oscillator.WORKERS) as pool:
        # window ends, every band
        runs = [pool.submit(oscillator.sweep, vdd, voltage, ORDER, folder, f"end{index}", start=FIRST)
                for index, voltage in enumerate((low, high))]
        end_runs = [run.result() for run in runs]
        codes = list(range(oscillator.BANDS))
        ends = oscillator.curves_of(end_runs, codes)
        chosen = {target: oscillator.search_band(ends, target) for target in TARGETS}
        band = chosen[MIDDLE]

        # backward start in the band that serves 3.60 GHz
        frequency = float(ends[band].mean())
        full = float(np.mean([result["swing"] for run in end_runs for result in run if result["code"] == band]))
        backward = pool.submit(oscillator.start_from_backward, vdd, middle, band, frequency, full, folder,
                               stop=oscillator.HOLD, history=True)

        # inner levels of the chosen bands; the first window closes a kick start
        visited = [band] + sorted(set(chosen.values()) - {band})
        runs = [pool.submit(oscillator.sweep, vdd, voltage, visited, folder, f"inner{index}")
                for index, voltage in enumerate(inner)]
        inner_runs = [run.result() for run in runs]
        rotation_kick = inner_runs[0][0]["rotation"]

        vctrl = np.array([low, *inner, high])
        curves = np.array([[ends[code][0], *oscillator.curves_of(inner_runs, [code])[0], ends[code][1]]
                           for code in visited])
        lock = measure.lock_voltage(vctrl, curves[0], MIDDLE)

        # frozen band at its lock voltage, cold and hot
        runs = [pool.submit(oscillator.sweep, supply, lock, [band], folder, f"drift{index}", temp)
                for index, (temp, supply) in enumerate(DRIFT)]
        cold, hot = (run.result()[0]["frequency"] for run in runs)
        rotation_backward, release_share, turn = backward.result()

    everything = [result for run in end_runs + inner_runs for result in run]
    write_tuning(folder / "osc_tuning.csv", everything)
    write_windows(folder / "osc_windows.csv", everything)

    f_low, f_high, overlaps = band_edges(ends)
    kvcos = kvco_lines(vctrl, curves, low, high, visited, chosen)
    step = bank_step(ends)
    reach = float(abs(ends[band][1] - ends[band][0]))
    drift = hot - cold
    margin = oscillator.reach_margin(reach, step, drift, RESIDUAL)
    windows = [result for run in inner_runs for result in run]
    power = np.mean([result["power"] for run in end_runs for result in run])
    plate = max(result["plate"] for result in everything)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    for value in overlaps:
        print(f"overlap_pct = {value:.1f}")
    print(f"rotation_deg = {rotation_kick:.1f}")
    print(f"rotation_deg = {rotation_backward:.1f}")
    print(f"backward_release_share = {release_share:.3f}")
    print(f"backward_turn_ns = {turn * 1e9:.1f}")
    for target, code in chosen.items():
        print(f"band_at{target / 1e6:.0f} = {code}")
    for name, value in kvcos:
        print(f"{name} = {value:.4g}")
    for target, code in chosen.items():
        share = np.mean([result["power"] for result in windows if result["code"] == code])
        print(f"power_at{target / 1e6:.0f}_mw = {share * 1e3:.2f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"plate_max_v = {plate:.3f}")
    print(f"step_mhz = {step / 1e6:.1f}")
    print(f"reach_mhz = {reach / 1e6:.1f}")
    print(f"drift_mhz = {drift / 1e6:.1f}")
    print(f"reach_margin = {margin:.2f}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
