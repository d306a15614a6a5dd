# ============================================================================
# model.py  loop model bench: block figures, loop arithmetic, model runs
# ============================================================================
"""Command bench `model`. It prints its figures as 'name = value' lines and exits
non-zero when any run or measurement fails.
"""
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import blocks, divider, logicloop, loopmath, measure, ngspice, oscillator, pump  # noqa: E402

# ---------------------------------------------------------------- settings
TARGETS       = (3.52e9, 3.60e9, 3.68e9)
FREF          = 125e6
PUMP_CODE     = 1                # 50 uA
PROBE_CODES   = (0, 5, 10, 15)   # bands measured at mid window to choose the rest
WORKERS       = 2
CHARGE_STEP   = 0.02             # VCTRL step for the varactor load
CHARGE_WAIT   = 3e-9
FILTER_BIAS   = 1e9              # holds the floating pump node for the AC run
SOURCE_R      = 200.0
EDGE          = 50e-12
PFD_STEP      = 10e-12
PFD_CYCLES    = 2
DIVIDER_WORD  = 13               # ratio 29
DIVIDER_START = 5e-9             # after the start-up edges
DIVIDER_STOP  = 40e-9            # the first cycle after the start is long at slow
SPUR_CYCLES   = 512              # least locked tail of a lock run that is searched for spurs
LOCK_STOP     = 20e-6


def say(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# ---------------------------------------------------------------- oscillator

def level_run(vdd, vctrl, codes, folder, name, charge=False):
    """Frequencies of the bands at one VCTRL level, stepping the band code as the
    oscillator bench does. With charge, the run ends with a small step on VCTRL
    in the last band, and the varactor load there is returned as well."""
    steps, windows, stop = oscillator.schedule(codes)
    lines = oscillator.oscillator(vdd, vctrl, steps) + oscillator.kick()
    control = [index for index, line in enumerate(lines) if line.startswith("vctl ")]
    if len(control) != 1:
        raise ngspice.SimulationError("the oscillator circuit has no single control source vctl")
    probes = ["v(ck0)", "v(ck4)"]
    step = stop
    if charge:
        lines[control[0]] = (f"vctl ctl 0 pwl(0 {vctrl:.6g} {step:.6g} {vctrl:.6g} {step + EDGE:.6g} "
                    f"{vctrl + CHARGE_STEP:.6g})")
        stop = step + CHARGE_WAIT
        probes.append("i(vctl)")
    data = f"{name}.dat"
    ngspice.run(oscillator.deck(name, lines, probes, stop, data), folder, name)
    table = ngspice.read_table(Path(folder) / data)
    frequencies = {code: oscillator.frequency(table, begin, end) for code, begin, end in windows}
    if not charge:
        return frequencies, None

    time = table["time"]
    delivered = -np.concatenate(([0.0], np.cumsum(0.5 * np.diff(time) * (table["i(vctl)"][1:] + table["i(vctl)"][:-1]))))
    edges = measure.crossings(time, table["v(ck0)"] - table["v(ck4)"], 0.0, "rising")
    before, after = blocks.settled_charge(time, delivered, edges, step + EDGE / 2, CHARGE_WAIT)
    load = (after - before) / CHARGE_STEP - oscillator.CTRL_C
    if not load > 0:
        raise measure.MeasurementError(f"varactor load of {load:.3g} F at {vctrl:.3f} V")
    return frequencies, load


def tuning(pool, vdd, folder):
    """The bands near each target at three levels, chosen from the probe bands at
    mid window. Returns (levels, measured frequencies by code at each level,
    varactor loads at the levels)."""
    low, high = oscillator.MARGIN, vdd - oscillator.MARGIN
    levels = (low, 0.5 * (low + high), high)
    probed, _ = pool.submit(level_run, vdd, levels[1], list(PROBE_CODES), folder, "probe").result()
    candidates = blocks.predict_bands(PROBE_CODES, [probed[code] for code in PROBE_CODES], TARGETS)
    last = candidates[len(candidates) // 2]
    known = [{}, dict(probed), {}]
    jobs = []
    for index, level in enumerate(levels):
        codes = [code for code in candidates if code not in known[index] and code != last] + [last]
        jobs.append(pool.submit(level_run, vdd, level, codes, folder, f"level{index}", charge=True))
    loads = []
    for index, job in enumerate(jobs):
        frequencies, load = job.result()
        known[index] = {**known[index], **frequencies}
        loads.append(load)
    say("varactor_band", last)
    return np.array(levels), known, np.array(loads)


# ---------------------------------------------------------------- filter

def filter_run(vdd, folder):
    """AC run of the filter cell with a current into the pump node and the preset off."""
    circuit = [f"vdd vdd 0 {vdd}", "vpreset preset 0 0", "vsel1 sel1 0 0", f"vsel0 sel0 0 {vdd}",
               f"vbias bias 0 {vdd / 2}", f"rbias bias in {FILTER_BIAS:g}",
               "iin 0 in dc 0 ac 1",
               "xlpf in vctrl preset sel1 sel0 vdd 0 lpf"]
    commands = ["set wr_singlescale", "set wr_vecnames", "ac dec 10 100k 1g",
                "let fr = real(frequency)",
                "let inr = real(v(in))", "let ini = imag(v(in))",
                "let c1r = real(v(xlpf.c1))", "let c1i = imag(v(xlpf.c1))",
                "let outr = real(v(vctrl))", "let outi = imag(v(vctrl))",
                "wrdata lpf_ac.txt fr inr ini c1r c1i outr outi"]
    ngspice.run(ngspice.deck("filter AC", circuit, commands), folder, "lpf_ac")
    table = ngspice.read_table(Path(folder) / "lpf_ac.txt")
    frequency = table["fr"]
    vin = table["inr"] + 1j * table["ini"]
    current = 1.0 - vin / FILTER_BIAS
    return blocks.filter_from_ac(frequency, current, vin, table["c1r"] + 1j * table["c1i"],
                                 table["outr"] + 1j * table["outi"])


# ---------------------------------------------------------------- PFD

def pfd_run(vdd, folder):
    """Reset pulse of the PFD with REF and FB rising together, the pump as its load."""
    period = 1 / FREF
    stop = (PFD_CYCLES + 0.5) * period
    clock = f"pulse(0 {vdd} {period / 2:.6g} {EDGE} {EDGE} {period / 2 - EDGE:.6g} {period:.6g})"
    circuit = [f"vdd vdd 0 {vdd}", "vhold hold 0 0", f"ven en 0 {vdd}",
               f"vrefs refs 0 {clock}", f"vfbs fbs 0 {clock}",
               f"rref refs ref {SOURCE_R}", f"rfb fbs fb {SOURCE_R}",
               "vc2 code2 0 0", f"vc1 code1 0 {vdd}", f"vc0 code0 0 {vdd}", f"vout out 0 {vdd / 2}",
               "xpfd ref fb hold up dn vdd 0 pfd",
               "xbias en ibias vdd 0 cp_bias",
               "xcp up dn en out ibias code2 code1 code0 vdd 0 cp"]
    commands = ngspice.transient(["v(up)", "v(dn)"], PFD_STEP, stop, "pfd.dat")
    ngspice.run(ngspice.deck("PFD reset pulse", circuit, commands), folder, "pfd")
    table = ngspice.read_table(Path(folder) / "pfd.dat")
    widths = {}
    for name in ("up", "dn"):
        found, start_high = blocks.pulse_widths(table["time"], table[f"v({name})"], vdd / 2)
        if found.size != PFD_CYCLES:
            raise measure.MeasurementError(f"{found.size} {name} pulses for {PFD_CYCLES} reference edges")
        widths[name] = float(np.mean(found[1:]))
    return widths


# ---------------------------------------------------------------- divider

def divider_run(vdd, folder):
    """Latency of the divider chain at a fixed ratio of 29, from a short run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "latency.states").write_text(divider.state_file([DIVIDER_WORD] * 2))
    step = 1 / (divider.STEPS * divider.FREQUENCY)
    circuit = divider.bench(vdd, divider.FREQUENCY, divider.DELAY, "latency.states")
    ngspice.run(divider.deck("divider latency", circuit, DIVIDER_STOP, step, "latency.dat"), folder, "latency")
    result = divider.analyse(ngspice.read_table(folder / "latency.dat"), vdd, DIVIDER_START)
    if not np.all(result.counts == divider.BASE + DIVIDER_WORD):
        raise measure.MeasurementError(f"divider counts {result.counts.tolist()} at word {DIVIDER_WORD}")
    return float(np.mean(result.latency))


# ---------------------------------------------------------------- loop

def loop_table(points, filter, loads_at, pumps, latency):
    """Bandwidth and margin at every lock point, with the varactor load in C3."""
    rows = []
    for point in points:
        icp, _ = blocks.pump_at(pumps[PUMP_CODE], point.vlock)
        loaded = blocks.with_load(filter, loads_at(point.vlock))
        figures = loopmath.loop_figures(loaded, icp, point.kvco, point.target / FREF,
                                        delay=loopmath.SAMPLING_DELAY + latency)
        rows.append((point, icp, loaded.c3, figures))
    return rows


def band_table(levels, known):
    """Every band at the three levels for the band search, the unmeasured ones filled."""
    rows, filled = [], set()
    for measured in known:
        frequencies, missing = blocks.fill_bands(measured, oscillator.BANDS)
        rows.append(frequencies)
        filled.update(missing)
    return logicloop.BandTable(np.array(levels), np.array(rows).T), sorted(filled)


def lock_run(table, target, filter, icp, bleed, vdd, folder):
    """Lock from reset with the band search, and the worst spur of the locked tail."""
    ratio = target / FREF
    case = logicloop.Case(table=table, ratio=ratio, stop=LOCK_STOP, filter=filter, icp=icp, bleed=bleed / icp, vdd=vdd)
    result = logicloop.run(case, folder)
    start = case.start_time()
    lock = logicloop.lock_time_of(result, start, ratio * FREF)
    edges, error = logicloop.timing_error(result.time, result.phase, ratio * FREF, start + lock, result.time[-1])
    spur = blocks.spur_dbc(error, FREF, ratio) if edges.size >= SPUR_CYCLES else None
    return lock, spur, result.cpu


# ---------------------------------------------------------------- main

def main():
    vdd = ngspice.vdd()
    folder = ngspice.work_folder()
    low, high = oscillator.MARGIN, vdd - oscillator.MARGIN
    say("corner_vdd_v", vdd)

    with ThreadPoolExecutor(WORKERS) as pool:
        pumping = {code: pool.submit(pump.currents, code, folder / f"pump{code}") for code in range(8)}
        filtering = pool.submit(filter_run, vdd, folder / "lpf")
        resetting = pool.submit(pfd_run, vdd, folder / "pfd")
        dividing = pool.submit(divider_run, vdd, folder / "div")
        levels, known, loads = tuning(pool, vdd, folder / "osc")
        pumps = {code: job.result() for code, job in pumping.items()}
        filter, residual = filtering.result()
        widths = resetting.result()
        latency = dividing.result()

    say("cpu_blocks_min", cpu_minutes(), 3)

    # ------------------------------------------------------------ block figures
    curves = {code: [measured[code] for measured in known] for code in known[0]}
    for index, level in enumerate(levels):
        say(f"varactor_load_{index}_pf", loads[index] * 1e12)
        say(f"varactor_level_{index}_v", level)
    for code in sorted(curves):
        for index, frequency in enumerate(curves[code]):
            say(f"f_b{code:02d}_l{index}_ghz", frequency / 1e9, 6)
    for code in range(8):
        icp, bleed = blocks.pump_at(pumps[code], 0.5 * (low + high))
        say(f"icp_code{code}_ua", icp * 1e6)
        say(f"bleed_code{code}_ua", bleed * 1e6)
    say("lpf_r1_kohm", filter.r1 / 1e3)
    say("lpf_c1_pf", filter.c1 * 1e12)
    say("lpf_c2_pf", filter.c2 * 1e12)
    say("lpf_r3_kohm", filter.r3 / 1e3)
    say("lpf_c3_pf", filter.c3 * 1e12)
    say("lpf_fit_residual_pct", residual * 100)
    say("pfd_reset_up_ps", widths["up"] * 1e12)
    say("pfd_reset_dn_ps", widths["dn"] * 1e12)
    say("divider_latency_ns", latency * 1e9)

    # ------------------------------------------------------------ loop arithmetic
    serving = blocks.search_bands(known[1], TARGETS)
    points = blocks.lock_points(levels, curves, serving, low, high)

    def loads_at(voltage):
        return blocks.capacitance_at(levels, loads, voltage)

    rows = loop_table(points, filter, loads_at, pumps, latency)
    for point, icp, c3, figures in rows:
        tag = f"b{point.code:02d}_at{point.target / 1e6:.0f}"
        say(f"vlock_{tag}_v", point.vlock)
        say(f"kvco_{tag}_mhz_v", point.kvco / 1e6)
        say(f"icp_{tag}_ua", icp * 1e6)
        say(f"c3_{tag}_pf", c3 * 1e12)
        say(f"unity_{tag}_mhz", figures.unity_hz / 1e6)
        say(f"peaking_{tag}_db", figures.peaking_db)
        say("bw_mhz", figures.bandwidth_hz / 1e6)
        say("pm_deg", figures.phase_margin_deg)
    say("kvco_lock_spread_pct", measure.kvco_spread_pct([point.kvco for point in points]))

    # ------------------------------------------------------------ model runs
    middle = min(points, key=lambda point: abs(point.vlock - 0.5 * (low + high)))
    icp, bleed = blocks.pump_at(pumps[PUMP_CODE], middle.vlock)
    loaded = blocks.with_load(filter, loads_at(middle.vlock))
    table, filled = band_table(levels, known)
    say("bands_filled", len(filled))
    values = dict(r1=loaded.r1, c1=loaded.c1, c2=loaded.c2, r3=loaded.r3, c3=loaded.c3)
    with ThreadPoolExecutor(WORKERS) as pool:
        locking = [pool.submit(lock_run, table, target, values, icp, bleed, vdd, folder / f"lock{index}")
                   for index, target in enumerate(TARGETS)]
        spurs = []
        for target, job in zip(TARGETS, locking):
            lock, spur, _ = job.result()
            say(f"lock_{target / 1e6:.0f}_us", lock * 1e6)
            say("lock_us", lock * 1e6)
            if spur:
                spurs.append(spur)
    for level, offset in spurs:
        say(f"spur_at_{offset / 1e6:.3f}_mhz_dbc", level)
    if not spurs:
        raise measure.MeasurementError(f"no lock run has {SPUR_CYCLES} locked REF cycles to search for spurs")
    worst = max(spurs)
    say("frac_spur_offset_mhz", worst[1] / 1e6)
    say("frac_spur_dbc", worst[0])

    say("cpu_min", cpu_minutes(), 3)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the bench with a non-zero status
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
