# ============================================================================
# logic.py  logic bench on the model loop and Icarus
# ============================================================================
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import logicloop, ngspice  # noqa: E402
from pllsim.logicloop import FREF, TAPS, V0, BandTable, Case  # noqa: E402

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
    low_tap, high_tap = TAPS[0] * 1.2, TAPS[-1] * 1.2
    low_15 = float(TT.at(15, low_tap)) + edge
    high_0 = float(LOW.at(0, high_tap)) - edge
    step_15, step_0 = edge_step(TT, 15, low_tap), edge_step(LOW, 0, high_tap)
    start_band = logicloop.best_band(TT, 28.8 * FREF)
    second = ratio_of(float(TT.at(start_band - 2, V0)))

    # Railed: band 8 forced while the target sits 1 % above what it gives
    # with VCTRL at the supply.
    railed = ratio_of(float(TT.at(8, 1.2)) * 1.01)
    # Railed a little off: the pump leaves VCTRL short of the rails, so the
    # offset reached depends on the run, and each case prints the one it
    # measures and is judged on it.
    railed_slow = ratio_of(float(TT.at(8, 1.2)) * 1.001)
    railed_fast = ratio_of(float(TT.at(8, 0.0)) * 1.00001)

    # REF stops: 2 us while locked, then a new start (the writes count REF
    # cycles, so it comes 2 us late); 12 cycles in bias, in the first count
    # window and 1 us after release.
    lost = round(16.2e-6 * FREF)
    gap = 12 / FREF

    return [
        LoopCase("lock_28p16", Case(TT, 28.16, stop=12.5e-6), "lock"),
        LoopCase("lock_29p44", Case(TT, 29.44, stop=12.5e-6), "lock"),
        LoopCase("lock_28p8_slip_restart", Case(TT, 28.8, stop=25e-6, again_at=1650, ratio2=second,
                                                kick=(12.8e-6, 100e-9, 2.5 * 28.8 / 100e-9)),
                 "slip", ratio2=second),
        LoopCase("band15_reach", Case(TT, ratio_of(low_15 + 0.5 * step_15), stop=13.8e-6), "lock", band=15),
        LoopCase("band15_miss", Case(TT, ratio_of(low_15 - 0.5 * step_15), stop=13e-6), "cal_fail"),
        LoopCase("band0_reach", Case(LOW, ratio_of(high_0 - 0.5 * step_0), stop=13.8e-6), "lock", band=0),
        LoopCase("band0_miss", Case(LOW, ratio_of(high_0 + 0.5 * step_0), stop=13e-6), "cal_fail"),
        LoopCase("below_every_band", Case(TT, ratio_of((low_15 - edge) * 0.98), stop=13e-6), "cal_fail"),
        LoopCase("above_every_band", Case(LOW, ratio_of((high_0 + edge) * 1.02), stop=13e-6), "cal_fail"),
        LoopCase("railed_1pct", Case(TT, railed, stop=8e-6, override=8), "railed"),
        LoopCase("railed_slow", Case(TT, railed_slow, stop=10e-6, override=8), "offset"),
        LoopCase("railed_fast", Case(TT, railed_fast, stop=14e-6, override=8), "offset"),
        LoopCase("ref_lost_2us", Case(TT, 28.8, stop=30.5e-6, ref_gap=(14e-6, 2e-6, 0), again_at=lost, ratio2=28.8),
                 "ref_lost", ratio2=28.8),
        LoopCase("ref_gap_in_bias", Case(TT, 28.8, stop=14e-6, ref_gap=(0.4e-6, gap, 0)), "gap"),
        LoopCase("ref_gap_in_count", Case(TT, 28.8, stop=15e-6, ref_gap=(1.3e-6, gap, 1)), "gap"),
        LoopCase("ref_gap_in_pull_in", Case(TT, 28.8, stop=16e-6, ref_gap=(9.8e-6, gap, 0)), "gap"),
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
    elif item.kind == "offset":
        # No lock at 1000 ppm or more, and a lock shown nearer drops with loss within 8 us.
        item.figures["offset_ppm"] = 1e6 * logicloop.final_offset(result) / (case.ratio * FREF)
        flag = logicloop.rises(result.time, result.status["lock"], start)
        if abs(item.figures["offset_ppm"]) >= 1000 and flag.size:
            item.problems.append("a loop 1000 ppm or more off shows lock")
        elif flag.size:
            loss = logicloop.rises(result.time, result.status["loss"], flag[0])
            if not loss.size or loss[0] - flag[0] > 8e-6 or logicloop.final(result.time, result.status["lock"]):
                item.problems.append("a lock shown off frequency does not drop with loss within 8 us")
            else:
                item.figures["loss_after_lock_us"] = 1e6 * (loss[0] - flag[0])
    elif item.kind == "gap":
        item.problems += logicloop.lock_problems(result, case.table, case.ratio, start, residual=RESIDUAL,
                                                 lock_limit=25e-6)
    elif item.kind == "ref_lost":
        begin, end = case.gap_times()
        again = case.start_time(second=True)
        last_edge = begin - 0.75 / FREF
        item.problems += [f"first start: {text}" for text in
                          logicloop.lock_problems(result, case.table, case.ratio, start, stop=begin,
                                                  residual=RESIDUAL)]
        loss = logicloop.rises(result.time, result.status["loss"], begin)
        if not loss.size or loss[0] > last_edge + 20 / FREF:
            item.problems.append("no loss within 20 FB cycles of the last REF edge")
        else:
            item.figures["loss_after_ref_ns"] = 1e9 * (loss[0] - last_edge)
            # The filter settles from the last DN pulse within 100 ns of parking.
            parked = (result.time >= loss[0] + 100e-9) & (result.time <= end)
            held = (result.time > loss[0]) & (result.time < again)
            if result.status["lock"][held].max() > 0.5 or result.status["loss"][held].min() < 0.5:
                item.problems.append("lock or loss changes before the new start")
            drift = float(np.ptp(result.vctrl[parked]))
            item.figures["vctrl_parked_mv"] = 1e3 * drift
            item.figures["vctrl_before_park_mv"] = 1e3 * (float(np.interp(begin, result.time, result.vctrl))
                                                          - float(np.interp(loss[0] + 100e-9, result.time,
                                                                            result.vctrl)))
            if drift > 0.02:
                item.problems.append(f"VCTRL moves {1e3 * drift:.1f} mV while the pump is parked")
        item.problems += [f"second start: {text}" for text in
                          logicloop.lock_problems(result, case.table, item.ratio2, again, residual=RESIDUAL)]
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
    done = ngspice.limited_run(["vvp", "-n", str(path), *arguments], 10)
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


# Lead and lag limits (ps) of the PFD block's phase window and its lock point, from the detector bench
# on the schematic at fast, where the window is narrowest, and at slow, where it is widest.
WINDOW = {"fast": (130, 840, 429), "slow": (250, 1690, 451)}
WATCH_RATIOS = (28.16, 28.49, 28.5, 28.51, 29.44)


def window(corner, track=True):
    """Plusargs of the window at a corner, with FB held about the lock point as a locked loop holds it."""
    lead, lag, lock = WINDOW[corner]
    return [f"+lead_ps={lead}", f"+lag_ps={lag}", f"+phase_ps={lock}", f"+track={int(track)}"]


def offset_case(ppm):
    """A loop held ppm off: no lock at 1000 ppm or more, with cal_fail once 2048 REF cycles have passed since
    release and not before, and a lock shown nearer drops with loss within 8 us."""
    def check(got):
        early = 0 <= got["first_cal_fail_ns"] < got["release_ns"] + 2048 * 8
        if abs(ppm) >= 1000 or got["first_lock_ns"] < 0:
            return got["first_lock_ns"] < 0 and got["lock"] == 0 and got["cal_fail"] == 1 and not early
        return got["lock"] == 0 and got["loss"] == 1 and 0 < got["first_loss_ns"] - got["first_lock_ns"] < 8000
    name = f"offset_{'plus' if ppm > 0 else 'minus'}_{abs(ppm)}ppm"
    return name, [f"+ratio={round(28.16 * WORD)}", f"+offset_ppm={ppm}", "+run_ns=40000", *window("slow", False)], check


def detector_cases():
    """Lock, loss and the REF watchdog on an FB rate held in the testbench: rows of name, arguments and the
    check of the result."""
    r1, r2, r3 = round(28.16 * WORD), round(29.44 * WORD), round(28.8 * WORD)
    locked = lambda got: got["lock"] == 1 and got["loss"] == 0 and 0 < got["first_lock_ns"] < 5000
    parked = lambda got: (got["lock"] == 0 and got["loss"] == 1 and got["hold_in_gap"] == 1 and got["trips"] == 1
                          and got["restarts"] == 0 and 0 < got["loss_fb_cycles"] <= 20)
    relocked = lambda got: (got["lock"] == 1 and got["loss"] == 0 and got["cal_fail"] == 0 and got["trips"] == 1
                            and got["restarts"] == 1)
    cases = [
        ("fractional_28p16_100us_fast", [f"+ratio={r1}", "+run_ns=100000", *window("fast")], locked),
        ("fractional_29p44_100us_fast", [f"+ratio={r2}", "+run_ns=100000", *window("fast")], locked),
        ("fractional_28p16_100us_slow", [f"+ratio={r1}", "+run_ns=100000", *window("slow")], locked),
        ("fractional_29p44_100us_slow", [f"+ratio={r2}", "+run_ns=100000", *window("slow")], locked),
        ("railed_plus_1pct_50us", [f"+ratio={r1}", "+offset_ppm=10000", "+run_ns=50000", *window("slow", False)],
         lambda got: got["first_lock_ns"] < 0),
        ("railed_minus_1pct_50us", [f"+ratio={r2}", "+offset_ppm=-10000", "+run_ns=50000",
                                    *window("slow", False)],
         lambda got: got["first_lock_ns"] < 0),
        ("step_1p5pct", [f"+ratio={r1}", "+step_ppm=15000", "+step_ns=10000", "+run_ns=20000",
                         *window("fast", False)],
         lambda got: got["loss"] == 1 and 10000 < got["first_loss_ns"] < 15000),
        ("slip_then_start", [f"+ratio={r1}", "+slip_ns=10000", "+again_ns=15000", "+run_ns=25000", *window("fast")],
         lambda got: got["loss"] == 0 and got["lock"] == 1 and 10000 < got["first_loss_ns"] < 15000),
        *[offset_case(sign * ppm) for ppm in (300, 500, 1000, 3000, 5000) for sign in (1, -1)],

        # REF watchdog
        ("ref_stopped_low_2us", [f"+ratio={r3}", "+stop_ns=14000", "+gap_ns=2000", "+stop_level=0", "+run_ns=20000",
                                 *window("fast")], parked),
        ("ref_stopped_high_2us", [f"+ratio={r3}", "+stop_ns=14000", "+gap_ns=2000", "+stop_level=1",
                                  "+run_ns=20000", *window("fast")], parked),
        ("ref_stopped_for_good", [f"+ratio={r3}", "+stop_ns=14000", "+run_ns=20000", *window("fast")],
         lambda got: got["lock"] == 0 and got["loss"] == 1 and got["hold"] == 1 and got["trips"] == 1),
        ("ref_stopped_then_start", [f"+ratio={r3}", "+stop_ns=14000", "+gap_ns=2000", "+again_ns=17000",
                                    "+run_ns=25000", *window("fast")],
         lambda got: got["lock"] == 1 and got["loss"] == 0 and got["hold"] == 0 and got["trips"] == 1),
        ("ref_gap_in_bias", [f"+ratio={r3}", "+stop_ns=300", "+gap_ns=96", "+run_ns=8000", *window("fast")], relocked),
        ("ref_gap_in_pull_in", [f"+ratio={r3}", "+stop_ns=1500", "+gap_ns=96", "+run_ns=8000", *window("fast")],
         lambda got: got["lock"] == 1 and got["loss"] == 0 and got["cal_fail"] == 0),
    ]
    # Locked at the ratios nearest a half, where the modulator's words move FB most, so the watchdog's
    # shorter count after lock meets its worst FB intervals
    for ratio in (28.49, 28.5, 28.51):
        for corner in ("fast", "slow"):
            cases.append((f"locked_{ratio:.2f}_100us_{corner}".replace(".", "p"),
                          [f"+ratio={round(ratio * WORD)}", "+run_ns=100000", *window(corner)],
                          lambda got: locked(got) and got["trips"] == 0))

    # FB edges from the modulator's own words, offset from -0.5 to +0.5 ns in 50 ps steps of 100 us each
    for ratio in WATCH_RATIOS:
        cases.append((f"watchdog_{ratio:.2f}".replace(".", "p"),
                      [f"+ratio={round(ratio * WORD)}", "+run_ns=2101000", "+sweep_ps=50", "+sweep_ns=100000",
                       *window("slow")[:2], "+phase_ps=-500", "+track=0"],
                      lambda got: got["trips"] == 0 and got["restarts"] == 0))
    return cases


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
    def held(case):
        try:
            return case[0], *detector(*case), None
        except ngspice.SimulationError as error:
            return case[0], False, {}, error

    with ThreadPoolExecutor(PROCESSES) as pool:
        for name, passed, got, error in pool.map(held, detector_cases()):
            if error:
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
