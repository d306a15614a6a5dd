# ============================================================================
# startup.py  oscillator start-up bench: kick to full swing
# ============================================================================
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import measure, ngspice, startup  # noqa: E402

# Band 15 starts slowest: every bank switch is on and adds its series loss.
BAND = 15


def main():
    vdd = ngspice.vdd()
    folder = ngspice.work_folder()
    middle = vdd / 2

    start, full = startup.kick_start(vdd, BAND, middle, folder)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"start_ns = {start * 1e9:.2f}")
    print(f"full_swing_v = {full:.3f}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
