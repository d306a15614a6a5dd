# ============================================================================
# phase_post.py  figures of the phase-spacing bench
# ============================================================================
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import ngspice, phase  # noqa: E402
from pllsim.report import note, say  # noqa: E402


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = phase.read(ngspice.read_table(folder / "phase.dat"), vdd / 2)

    for pair, value in enumerate(found.spacings):
        say(f"spacing_{pair}{(pair + 1) % phase.TAPS}_deg", value, 5)
    say("f_ghz", found.frequency / 1e9, 6)
    say("settle_movement_deg", found.movement, 3)
    say("worst_pair", found.worst_pair)
    note(f"worst pair {phase.pair_name(found.worst_pair)}")
    say("spacing_err_deg", found.worst, 4)

    # ngspice's analysis time of the search runs and the phase run
    times = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", (folder / "run.log").read_text())
    if len(times) != 3:
        raise ValueError(f"run.log holds {len(times)} analysis times, not 3")
    say("cpu_min", sum(map(float, times)) / 60, 3)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # a missing record or figure must fail the bench
        print(f"phase bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
