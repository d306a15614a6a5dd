# ============================================================================
# pfd.py  detector and pump charge against phase error
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import detector, ngspice, report  # noqa: E402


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
    say("cpu_min", sweep.cpu / 60, 3)


if __name__ == "__main__":
    report.run(main, "pfd")
