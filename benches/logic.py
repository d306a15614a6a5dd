# ============================================================================
# logic.py  logic bench on the model loop and Icarus
# ============================================================================
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import logicloop, ngspice  # noqa: E402
from pllsim.logicloop import FREF, PRESET_MARGIN, V0, BandTable, Case  # noqa: E402

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
RTL       = ROOT / "build" / "rtl"
TT        = BandTable.from_csv(CASES / "band_table_tt.csv")
LOW       = BandTable.from_csv(CASES / "band_table_low.csv")
WORD      = 1 << logicloop.FRACTION_BITS
RESIDUAL  = 0.7
SWEEP     = 240
PROCESSES = 2
NO_LOCK   = 2048            # REF cycles from release to cal_fail
BIAS      = 63              # REF cycles from start to search or release


def ratio_of(frequency):
    return frequency / FREF


def edge_step(table, band, vctrl):
    """Spacing (Hz) at vctrl between an end band and its one neighbour."""
    neighbour = 1 if band == 0 else logicloop.BANDS - 2
    return abs(float(table.at(band, vctrl)) - float(table.at(neighbour, vctrl)))


# ---------------------------------------------------------------- closed-loop cases

@dataclass
class LoopCase:
    name: str
    case: Case
    kind: str                       # lock, cal_fail, railed, slip
    ratio2: float = 0.0
    band: int = None
    problems: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    points: int = 0


def loop_cases():
    # An end band passes its recount only where its preset edge beats the target by the search's margin.
    edge = logicloop.edge_margin()
    low_15 = float(TT.at(15, PRESET_MARGIN)) + edge
    high_0 = float(LOW.at(0, 1.2 - PRESET_MARGIN)) - edge
    step_15, step_0 = edge_step(TT, 15, PRESET_MARGIN), edge_step(LOW, 0, 1.2 - PRESET_MARGIN)
    start_band = logicloop.best_band(TT, 28.8 * FREF)
    second = ratio_of(float(TT.at(start_band - 2, V0)))

    # Railed: band 8 forced while the target sits 1 % above what it gives
    # with VCTRL at the supply.
    railed = ratio_of(float(TT.at(8, 1.2)) * 1.01)

    return [
        LoopCase("lock_28p16", Case(TT, 28.16, stop=11.5e-6), "lock"),
        LoopCase("lock_29p44", Case(TT, 29.44, stop=11.5e-6), "lock"),
        LoopCase("lock_28p8_slip_restart", Case(TT, 28.8, stop=23e-6, again_at=1450, ratio2=second,
                                                kick=(11.2e-6, 100e-9, 2.5 * 28.8 / 100e-9)),
                 "slip", ratio2=second),
        LoopCase("band15_reach", Case(TT, ratio_of(low_15 + 0.5 * step_15), stop=13.8e-6), "lock", band=15),
        LoopCase("band15_miss", Case(TT, ratio_of(low_15 - 0.5 * step_15), stop=13e-6), "cal_fail"),
        LoopCase("band0_reach", Case(LOW, ratio_of(high_0 - 0.5 * step_0), stop=13.8e-6), "lock", band=0),
        LoopCase("band0_miss", Case(LOW, ratio_of(high_0 + 0.5 * step_0), stop=13e-6), "cal_fail"),
        LoopCase("below_every_band", Case(TT, ratio_of((low_15 - edge) * 0.98), stop=13e-6), "cal_fail"),
        LoopCase("above_every_band", Case(LOW, ratio_of((high_0 + edge) * 1.02), stop=13e-6), "cal_fail"),
        LoopCase("railed_1pct", Case(TT, railed, stop=8e-6, override=8), "railed"),
    ]


def search_loop_cases():
    # N = 28.16 started again with 29.44 at 6.5 us, four bands away, and
    # 29.44 with band 12 forced, which its top can't reach.
    again = logicloop.FIRST_START + round(6.5e-6 * FREF)
    return [
        LoopCase("restart_28p16_29p44", Case(TT, 28.16, stop=19e-6, again_at=again, ratio2=29.44), "restart",
                 ratio2=29.44),
        LoopCase("forced_band12_29p44", Case(TT, 29.44, stop=17.6e-6, override=12), "timeout"),
    ]


def judge(item, result):
    case = item.case
    start = case.start_time()
    if item.kind == "lock":
        item.problems += logicloop.lock_problems(result, case.table, case.ratio, start, residual=RESIDUAL,
                                                 band=item.band)
        flag = logicloop.rises(result.time, result.status["lock"], start)
        if flag.size:
            item.figures["lock_us"] = 1e6 * (flag[0] - start)
    elif item.kind == "cal_fail":
        item.problems += logicloop.cal_fail_problems(result, start)
    elif item.kind == "railed":
        if logicloop.rises(result.time, result.status["lock"], start).size or logicloop.final(result.time,
                                                                                               result.status["lock"]):
            item.problems.append("a loop railed 1 % off reports lock")
    elif item.kind == "slip":
        kick = case.kick[0]
        again = case.start_time(second=True)
        item.problems += [f"first start: {text}" for text in
                          logicloop.lock_problems(result, case.table, case.ratio, start, stop=kick, residual=RESIDUAL)]
        loss = logicloop.rises(result.time, result.status["loss"], kick)
        if not loss.size or loss[0] > again:
            item.problems.append("the two-cycle slip sets no loss")
        else:
            item.figures["loss_after_slip_us"] = 1e6 * (loss[0] - kick)
            held = (result.time > loss[0] + 10e-9) & (result.time < again)
            if held.any() and result.status["loss"][held].min() < 0.5:
                item.problems.append("loss does not stay set until the next start")
        item.problems += [f"second start: {text}" for text in
                          logicloop.lock_problems(result, case.table, item.ratio2, again, residual=RESIDUAL)]
    elif item.kind == "restart":
        again = case.start_time(second=True)
        item.problems += logicloop.lock_problems(result, case.table, item.ratio2, again, residual=RESIDUAL)
        flag = logicloop.rises(result.time, result.status["lock"], again)
        if flag.size:
            item.figures["lock_us"] = 1e6 * (flag[0] - again)
    elif item.kind == "timeout":
        item.problems += logicloop.cal_fail_problems(result, start)
        failed = logicloop.rises(result.time, result.status["calfail"], start)
        if failed.size:
            item.figures["cal_fail_us"] = 1e6 * (failed[0] - start)
            if not (BIAS + NO_LOCK) / FREF < failed[0] - start < (BIAS + NO_LOCK + 16) / FREF:
                item.problems.append(f"cal_fail {1e6 * (failed[0] - start):.2f} us after start")


def run_loop_case(item, folder):
    try:
        result = logicloop.run(item.case, folder / item.name, name=item.name)
    except ngspice.SimulationError as error:
        item.problems.append(f"simulation failed: {error}")
        return item, False
    except logicloop.LoopError as error:
        item.problems.append(str(error))
        return item, False
    item.points = result.points
    try:
        judge(item, result)
    except (logicloop.LoopError, ValueError) as error:
        item.problems.append(f"measurement failed: {error}")
    return item, True


# ---------------------------------------------------------------- Icarus runs

def vvp(image, *arguments):
    path = RTL / image
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} is missing: run make rtl")
    done = subprocess.run(["vvp", "-n", str(path), *arguments], capture_output=True, text=True,
                          preexec_fn=ngspice.cpu_limit(10))
    if done.returncode or "$finish" not in done.stdout + done.stderr:
        raise ngspice.SimulationError(f"{image} stopped: {(done.stdout + done.stderr)[-400:]}")
    return done.stdout


def reset_unknowns():
    output = vvp("pll_ctrl_reset_tb.vvp")
    found = re.findall(r"^reset_unknowns = (\d+)$", output, re.M)
    if len(found) != 1:
        raise ngspice.SimulationError("the reset test printed no count")
    for line in output.splitlines():
        if line.startswith("unknown"):
            print(f"# {line}")
    return int(found[0])


def sweep(table, name, seed):
    low, high = logicloop.reach(table)
    first, last = int((low - 50e6) / FREF * WORD), int((high + 50e6) / FREF * WORD)
    output = vvp("band_search_tb.vvp", f"+table={CASES / name}", f"+targets={SWEEP}", f"+first={first}",
                 f"+last={last}", f"+seed={seed}")
    return logicloop.sweep_problems(table, output.splitlines(), residual=RESIDUAL)


def restart_cases():
    """Rows of name and testbench arguments: a second start 1, 2.4, 5 and 7 us after the first, with the same
    N and with N two bands away, then the same two pairs both ways over the whole search in 300 ns steps."""
    near, far = round(29.44 * WORD), round(ratio_of(float(TT.at(7, V0))) * WORD)
    table = f"+table={CASES / 'band_table_tt.csv'}"
    rows = []
    for again in (1000, 2400, 5000, 7000):
        rows.append((f"restart_same_{again}ns", [table, f"+first={near}", f"+last={near}", f"+again_ns={again}"]))
        rows.append((f"restart_two_bands_{again}ns", [table, f"+first={far}", f"+last={near}", f"+again_ns={again}"]))
    for again in range(300, 9600, 300):
        for first, last, seed, way in ((far, near, again, "up"), (near, far, again + 1, "down")):
            rows.append((f"restart_sweep_{way}_{again}ns", [table, f"+first={first}", f"+last={last}",
                                                           f"+again_ns={again}", f"+seed={seed}"]))
    return rows


def restart(name, arguments):
    output = vvp("band_search_tb.vvp", *arguments)
    fields = logicloop.status_fields(output.splitlines(), "restart")
    return logicloop.restart_problems(fields), fields


def unlocked_cases():
    """Rows of name, testbench arguments and whether the band is forced: N = 29.44 with band 12 forced, and
    searched with the oscillator moved 2 % after release."""
    table, ratio = f"+table={CASES / 'band_table_tt.csv'}", f"+first={round(29.44 * WORD)}"
    return [
        ("forced_band12", [table, ratio, "+unlocked", "+override=12"], True),
        ("searched_2pct_off", [table, ratio, "+unlocked", "+offset_ppm=20000"], False),
    ]


def unlocked(name, arguments, forced):
    output = vvp("band_search_tb.vvp", *arguments)
    fields = logicloop.status_fields(output.splitlines(), "unlocked")
    return logicloop.unlocked_problems(fields, NO_LOCK, forced), fields


def detector_cases():
    """Lock and loss on an FB rate held in the testbench: rows of name, arguments and the check of the result."""
    r1, r2 = round(28.16 * WORD), round(29.44 * WORD)
    return [
        ("fractional_28p16_100us", [f"+ratio={r1}", "+run_ns=100000"], lambda got: got["lock"] == 1 and got["loss"] == 0
         and 0 < got["first_lock_ns"] < 5000),
        ("fractional_29p44_100us", [f"+ratio={r2}", "+run_ns=100000"], lambda got: got["lock"] == 1 and got["loss"] == 0
         and 0 < got["first_lock_ns"] < 5000),
        ("railed_plus_1pct_50us", [f"+ratio={r1}", "+offset_ppm=10000", "+run_ns=50000"],
         lambda got: got["first_lock_ns"] < 0),
        ("railed_minus_1pct_50us", [f"+ratio={r2}", "+offset_ppm=-10000", "+run_ns=50000"],
         lambda got: got["first_lock_ns"] < 0),
        ("step_1p5pct", [f"+ratio={r1}", "+step_ppm=15000", "+step_ns=10000", "+run_ns=20000"],
         lambda got: got["loss"] == 1 and 10000 < got["first_loss_ns"] < 15000),
        ("slip_then_start", [f"+ratio={r1}", "+slip_ns=10000", "+again_ns=15000", "+run_ns=25000"],
         lambda got: got["loss"] == 0 and got["lock"] == 1 and 10000 < got["first_loss_ns"] < 15000),
    ]


def detector(name, arguments, check):
    output = vvp("lock_detect_tb.vvp", *arguments)
    match = re.search(r"^result (.*)$", output, re.M)
    if not match:
        raise ngspice.SimulationError(f"{name}: no result line")
    got = {key: float(value) for key, value in re.findall(r"(\w+)=(-?[\d.]+)", match.group(1))}
    return check(got), got


# ---------------------------------------------------------------- main

def main():
    folder = ngspice.work_folder("logic")
    failures, broken = [], []

    # Reset
    try:
        unknowns = reset_unknowns()
    except ngspice.SimulationError as error:
        broken.append(f"reset test: {error}")
        unknowns = 1

    # Search sweeps
    worst = 0.0
    for table, name, seed in ((TT, "band_table_tt.csv", 11), (LOW, "band_table_low.csv", 23)):
        try:
            problems, residual = sweep(table, name, seed)
        except (ngspice.SimulationError, logicloop.LoopError) as error:
            broken.append(f"sweep {name}: {error}")
            continue
        worst = max(worst, residual)
        print(f"# sweep {name}: {SWEEP} targets, worst residual {residual:.3f} steps, {len(problems)} problems")
        failures += [f"sweep {name}: {text}" for text in problems]

    # Search started again, and releases that never lock
    restarts = restart_cases()
    missed = 0
    for name, arguments in restarts:
        try:
            problems, fields = restart(name, arguments)
        except (ngspice.SimulationError, logicloop.LoopError) as error:
            broken.append(f"{name}: {error}")
            continue
        if not name.startswith("restart_sweep") or problems:
            print(f"# {name}: band {fields['band']} (single start {fields['single_band']}), "
                  f"{fields['cycles']} cycles (single {fields['single_cycles']})")
        missed += bool(problems)
        failures += [f"{name}: {text}" for text in problems]
    print(f"# restarts: {len(restarts)} cases, {missed} ending unlike a single start")
    unlocked_missed = 0
    for name, arguments, forced in unlocked_cases():
        try:
            problems, fields = unlocked(name, arguments, forced)
        except (ngspice.SimulationError, logicloop.LoopError) as error:
            broken.append(f"{name}: {error}")
            continue
        print(f"# {name}: cal_fail {fields['cal_fail']} {fields['cycles']} cycles after release, "
              f"lock {fields['lock_seen']}, found {fields['found_seen']}")
        unlocked_missed += bool(problems)
        failures += [f"{name}: {text}" for text in problems]

    # Lock detector on held FB rates
    for name, arguments, check in detector_cases():
        try:
            passed, got = detector(name, arguments, check)
        except ngspice.SimulationError as error:
            broken.append(f"{name}: {error}")
            continue
        print(f"# {name}: {' '.join(f'{key}={value:g}' for key, value in got.items())}")
        if not passed:
            failures.append(f"{name}: {got}")

    # Closed model loop
    items = loop_cases() + search_loop_cases()
    first = items[0].case
    values = ", ".join(f"{key} {value * (1e12 if key.startswith('c') else 1e-3):.3g}"
                       for key, value in first.filter.items())
    print(f"# loop pump code {first.pump_code} at {first.icp * 1e6:.1f} uA, filter {values}")
    with ThreadPoolExecutor(PROCESSES) as pool:
        done = list(pool.map(lambda item: run_loop_case(item, folder), items))
    flagged = 0
    for item, ran in done:
        figures = " ".join(f"{key}={value:.2f}" for key, value in item.figures.items())
        state = "pass" if not item.problems else "FAIL: " + "; ".join(item.problems)
        print(f"# loop {item.name} (N = {item.case.ratio:.5f}, {item.points} points) {figures} {state}")
        if not ran:
            broken.append(item.name)
        failures += [f"{item.name}: {text}" for text in item.problems]
        if item.kind == "cal_fail" and ran and not item.problems:
            flagged += 1
        if item.kind == "restart" and item.problems:
            missed += 1
        if item.kind == "timeout" and item.problems:
            unlocked_missed += 1

    for text in failures:
        print(f"# failure: {text}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"failures = {len(failures) + len(broken)}")
    print(f"cal_fail_flagged = {flagged}")
    print(f"reset_unknowns = {unknowns}")
    print(f"search_residual_steps = {worst:.4f}")
    print(f"restart_missed = {missed}")
    print(f"no_lock_missed = {unlocked_missed}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60:.3f}")
    if broken:
        print(f"# could not run: {', '.join(broken)}")
        sys.exit(1)


if __name__ == "__main__":
    main()
