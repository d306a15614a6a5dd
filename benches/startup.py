# ============================================================================
# startup.py  oscillator start-up bench: kick to full swing
# ============================================================================
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import ngspice, oscillator, report, startup  # noqa: E402
from pllsim.report import cpu_minutes, say  # noqa: E402

# Band 15 starts slowest: every bank switch is on and adds its series loss.
BAND = 15


def figures(levels, starts):
    """Lines to print for kick starts at the VCTRL levels: (name, value, digits).
    start_ns is the slowest of them."""
    if not starts or len(starts) != len(levels):
        raise ValueError(f"{len(starts)} starts for {len(levels)} VCTRL levels")
    lines = []
    for level, (start, full, rotation) in zip(levels, starts):
        tag = f"{level * 1000:.0f}mv"
        lines += [(f"start_{tag}_ns", start * 1e9, 4), (f"full_swing_{tag}_v", full, 4), ("rotation_deg", rotation, 4)]
    return lines + [("start_ns", max(start for start, _, _ in starts) * 1e9, 4)]


def main():
    vdd = ngspice.vdd()
    folder = ngspice.work_folder()
    levels = (oscillator.MARGIN, vdd / 2, vdd - oscillator.MARGIN)

    with ThreadPoolExecutor(oscillator.WORKERS) as pool:
        starts = list(pool.map(lambda job: startup.kick_start(vdd, BAND, job[1], folder, name=f"startup{job[0]}"),
                               enumerate(levels)))

    for name, value, digits in figures(levels, starts):
        say(name, value, digits)
    say("cpu_min", cpu_minutes(), 4)


if __name__ == "__main__":
    report.run(main, "startup")
