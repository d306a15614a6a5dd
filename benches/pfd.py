# ============================================================================
# pfd.py  detector and pump charge against phase error
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import detector, ngspice, report  # noqa: E402


RATIOS  = (28.16, 28.28, 28.32, 29.28, 29.32, 29.44)
CYCLES  = 4096
SLOW_PPM = 1000


def say(name, value, digits=6):
    report.say(name, value, digits)


def main():
    sweep = detector.run(ngspice.work_folder("detector"))
    for offset, charge, overlap in zip(sweep.offsets, sweep.charges, sweep.overlap):
        print(f"error {offset * 1e12:+6.0f} ps: charge {charge * 1e15:+8.2f} fC, both high {overlap * 1e12:6.1f} ps")
    zero = int(np.argmin(np.abs(sweep.offsets)))
    lock = detector.lock_point(sweep.offsets, sweep.charges)
    dead = {"zero": detector.dead_zone(sweep.offsets, sweep.charges),
            "lock": detector.dead_zone(sweep.offsets, sweep.charges, centre=lock)}
    say("pump_code", detector.CODE)
    say("gain_ua", detector.gain(sweep.offsets, sweep.charges) * 1e6)
    say("lock_point_ps", lock * 1e12)
    say("monotonic", detector.monotonic(sweep.offsets, sweep.charges))
    say("dead_zone_zero_ps", dead["zero"] * 1e12)
    say("dead_zone_lock_ps", dead["lock"] * 1e12)
    say("dead_zone_ps", max(dead.values()) * 1e12)
    say("reset_ps", sweep.overlap[zero] * 1e12)
    say("reset_max_ps", float(sweep.overlap.max()) * 1e12)
    say("reset_margin_ps", float(sweep.margin.min()) * 1e12)
    say("stuck_cycles", sweep.stuck)

    # Phase window
    limits = detector.window(ngspice.work_folder("window"))
    count, margin = 0, float("inf")
    for ratio in RATIOS:
        errors = detector.locked_errors(ratio, lock, CYCLES)
        missed, least = detector.window_misses(errors, limits)
        print(f"window at N {ratio:.2f}: FB {errors.min() * 1e12:.0f} to {errors.max() * 1e12:.0f} ps after REF, "
              f"{missed} misses in {CYCLES} cycles, margin {least * 1e12:.0f} ps")
        count, margin = count + missed, min(margin, least)
    say("window_lead_ps", limits.lead * 1e12)
    say("window_lag_ps", limits.lag * 1e12)
    say("window_misses", count)
    say("window_margin_ps", margin * 1e12)
    say("window_cycles_1000ppm", (limits.lead + limits.lag) / (detector.PERIOD * SLOW_PPM * 1e-6), 4)
    say("cpu_min", (sweep.cpu + limits.cpu) / 60, 3)


if __name__ == "__main__":
    report.run(main, "pfd")
