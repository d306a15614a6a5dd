# ============================================================================
# flow.py  routed logic through the stock ORFS flow
# ============================================================================
import argparse
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import flow, ngspice, report  # noqa: E402

ROOT        = Path(__file__).resolve().parent.parent
SCRIPT      = ROOT / "flow" / "run.sh"
STEP_CPU_S  = 20 * 60       # CPU limit of each tool the flow starts


def run_flow(work):
    """Run the flow into work with each of its processes held to STEP_CPU_S of CPU time."""
    log = work / "run.log"
    with open(log, "w") as output:
        child = subprocess.Popen([str(SCRIPT), str(work)], stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
        # Set on the running script from outside, so that every tool it starts inherits it.
        try:
            resource.prlimit(child.pid, resource.RLIMIT_CPU, (STEP_CPU_S, STEP_CPU_S + 5))
        except ProcessLookupError:
            pass
        code = child.wait()
    if code:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise RuntimeError(f"flow/run.sh exited with {code}:\n" + "\n".join(tail))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, help="work folder (default: flow/ under the bench's folder)")
    parser.add_argument("--write", action="store_true", help="write the committed logic power from this run")
    options = parser.parse_args()

    # ------------------------------------------------------------ flow
    work = (options.work or ngspice.work_folder("flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    wall, cpu = clock.monotonic(), children_cpu()
    run_flow(work)
    report.say("flow_wall_s", clock.monotonic() - wall, 4)
    report.say("flow_cpu_s", children_cpu() - cpu, 4)

    # ------------------------------------------------------------ figures
    figures = flow.figures(work)
    for name, value in figures.items():
        report.say(name, value, 6)

    # ------------------------------------------------------------ logic power
    # The loop bench adds the committed figure to the analog blocks, so a fresh
    # run that moves away from it fails here.
    fresh = figures["logic_power_mw"]
    if options.write:
        flow.write_power_file(fresh, "typical corner, ref and fb at 8 ns, data activity 0.1 a cycle")
    committed = flow.read_power_file()
    report.say("logic_power_committed_mw", committed, 6)
    report.say("cpu_min", report.cpu_minutes(), 4)
    if not flow.power_agrees(fresh, committed):
        raise flow.FlowReportError(f"logic power {fresh:.4g} mW is more than {flow.POWER_TOLERANCE:.0%} from the "
                                   f"committed {committed:.4g} mW: run make flow and commit flow/logic_power.txt")


if __name__ == "__main__":
    report.run(main, "flow")
