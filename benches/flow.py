# ============================================================================
# flow.py  routed logic through the stock ORFS flow
# ============================================================================
import argparse
import os
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import flow, ngspice, report  # noqa: E402

ROOT        = Path(__file__).resolve().parent.parent
SCRIPT      = ROOT / "flow" / "run.sh"
BENCH       = ROOT / "flow" / "lock_activity_tb.sv"
STEP_CPU_S  = 20 * 60       # CPU limit of each tool the flow starts
SIM_CPU_S   = 120
SCOPE       = "lock_activity_tb.dut"


def lock_activity(work):
    """Simulate the RTL into lock and write the activity of its locked window for flow/power.tcl."""
    folder = work / "lock_activity"
    folder.mkdir(parents=True, exist_ok=True)
    image, dump = folder / "lock_activity_tb.vvp", folder / "lock_activity.vcd"
    dump.unlink(missing_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), *sources], check=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+dump={dump}"], capture_output=True, text=True,
                          cwd=folder, check=True, preexec_fn=lambda: resource.setrlimit(
                              resource.RLIMIT_CPU, (SIM_CPU_S, SIM_CPU_S + 5)))
    window = flow.activity_window(done.stdout)
    activity = flow.vcd_activity(dump.read_text(), *window, SCOPE)
    tcl = work / "lock_activity.tcl"
    flow.write_activity_tcl(activity, window, f"{BENCH.name} and the RTL", tcl)
    return tcl, window


def revision():
    """Commit of the RTL and flow scripts that a run used, marked when they hold uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT,
                              check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", "rtl", "flow", ":!flow/logic_power.txt"],
                                 capture_output=True, text=True, cwd=ROOT, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "of no git checkout"
    return f"{head} with uncommitted changes" if changes else head


def run_flow(work, activity):
    """Run the flow into work with each of its processes held to STEP_CPU_S of CPU time."""
    log = work / "run.log"
    environment = dict(os.environ, LOCK_ACTIVITY=str(activity))
    with open(log, "w") as output:
        child = subprocess.Popen([str(SCRIPT), str(work)], stdout=output, stderr=subprocess.STDOUT, cwd=ROOT,
                                 env=environment)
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
    activity, window = lock_activity(work)
    report.say("activity_window_start_ns", window[0], 6)
    report.say("activity_window_ns", window[1] - window[0], 6)
    run_flow(work, activity)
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
        flow.write_power_file(fresh, f"commit {revision()}, typical corner, ref and fb at 8 ns, activity of the "
                                     f"locked RTL simulation ({BENCH.name}, {window[1] - window[0]:.0f} ns window)")
    committed = flow.read_power_file()
    report.say("logic_power_committed_mw", committed, 6)
    report.say("cpu_min", report.cpu_minutes(), 4)
    if not flow.power_agrees(fresh, committed):
        raise flow.FlowReportError(f"logic power {fresh:.4g} mW is more than {flow.POWER_TOLERANCE:.0%} from the "
                                   f"committed {committed:.4g} mW: run make flow and commit flow/logic_power.txt")


if __name__ == "__main__":
    report.run(main, "flow")
