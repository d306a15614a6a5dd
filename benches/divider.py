# ============================================================================
# divider.py  divider chain bench: counts and latency alone
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import divider, ngspice, report  # noqa: E402
from pllsim.report import cpu_minutes, say  # noqa: E402


def main():
    vdd = ngspice.vdd()
    folder = ngspice.work_folder()

    # the loop's fit at 3.6 GHz, then the top band's rate with the earliest word change
    runs = {"fit": divider.run(divider.FIT_WORDS, folder, vdd, name="divider_fit"),
            "top": divider.run(divider.TOP_WORDS, folder, vdd, divider.TOP, divider.WORD_DELAYS[0], "divider_top")}

    for tag, result in runs.items():
        say(f"{tag}_counts_ok", result.counts_ok)
        say(f"{tag}_cycles", result.counts.size)
        say(f"{tag}_latency_ns", float(np.mean(result.latency)) * 1e9, 4)
        say(f"{tag}_latency_spread_ps", float(np.ptp(result.latency)) * 1e12, 4)
    say("power_mw", runs["fit"].power * 1e3, 4)
    say("count_errors", sum(result.counts.size - result.counts_ok for result in runs.values()))
    say("cpu_min", cpu_minutes(), 4)


if __name__ == "__main__":
    report.run(main, "divider")
