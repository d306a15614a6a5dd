# ============================================================================
# fits.py  block runs that fit the loop model
# ============================================================================
"""Short transistor runs of the oscillator, filter, PFD and divider on the
corner's leaf netlist, shared by the model and noise benches. Units are SI.
A run that fails, or a waveform that does not give a figure, raises.
"""
from pathlib import Path

import numpy as np

from . import blocks, divider, measure, ngspice, oscillator

# ---------------------------------------------------------------- settings
TARGETS       = (3.52e9, 3.60e9, 3.68e9)
FREF          = 125e6
PROBE_CODES   = (0, 5, 10, 15)   # bands measured at mid window to choose the rest
CHARGE_STEP   = 0.02             # VCTRL step for the varactor load
CHARGE_WAIT   = 3e-9
CHARGE_AFTER  = 30e-9            # least running time before the step: the varactor gates' bias settles
SETTLED_FIRST = 15e-9            # first of two frequency windows after the kick
SETTLED_APART = 10e-9
SETTLED_SPAN  = 1e-9
SETTLED_AGREE = 1e6
FILTER_BIAS   = 1e9              # holds the floating pump node for the AC run
SOURCE_R      = 200.0
EDGE          = 50e-12
PFD_STEP      = 10e-12
PFD_CYCLES    = 2
DIVIDER_WORD  = 13               # ratio 29
DIVIDER_START = 5e-9             # after the start-up edges
DIVIDER_STOP  = 40e-9            # the first cycle after the start is long at slow


# ---------------------------------------------------------------- oscillator

def level_run(vdd, vctrl, codes, folder, name, charge=False, after=CHARGE_AFTER):
    """Frequencies of the bands at one VCTRL level, stepping the band code as the
    oscillator bench does. With charge, the last band is held until at least
    after (s), the run ends with a small step on VCTRL, and the varactor load
    there is returned as well."""
    steps, windows, stop = oscillator.schedule(codes)
    lines = oscillator.oscillator(vdd, vctrl, steps) + oscillator.kick()
    probes = ["v(ck0)", "v(ck4)"]
    step = max(stop, after) if charge else stop
    if charge:
        _step_control(lines, vctrl, step)
        stop = step + CHARGE_WAIT
        probes.append("i(vctl)")
    data = f"{name}.dat"
    ngspice.run(oscillator.deck(name, lines, probes, stop, data), folder, name)
    table = ngspice.read_table(Path(folder) / data)
    frequencies = {code: oscillator.frequency(table, begin, end) for code, begin, end in windows}
    if not charge:
        return frequencies, None

    return frequencies, _load(table, step, vctrl)


def settled_run(vdd, vctrl, band, folder, name, options=(), first=SETTLED_FIRST, apart=SETTLED_APART,
                after=CHARGE_AFTER, edges=("rising", "falling")):
    """One band at one VCTRL level, read once the varactor gates have settled: frequencies in
    two windows apart (s) apart from first (s), which must agree within SETTLED_AGREE, then a
    small step on VCTRL no earlier than after (s) and the varactor load it finds. Returns
    (frequency of the later window, that of the earlier, load in F, (accepted time points,
    analysis time in s)). edges are the crossings of ck0 - ck4 that time the windows. options
    are lines put ahead of the circuit, such as the integration settings of the deck that the fit
    serves."""
    second = first + apart
    step = max(second + SETTLED_SPAN, after)
    stop = step + CHARGE_WAIT
    lines = list(options) + oscillator.oscillator(vdd, vctrl, [(0.0, band)]) + oscillator.kick()
    _step_control(lines, vctrl, step)
    probes = ["v(ck0)", "v(ck4)", "i(vctl)"]
    data = f"{name}.dat"
    log = ngspice.run(oscillator.deck(name, lines, probes, stop, data), folder, name)
    table = ngspice.read_table(Path(folder) / data)
    early, late = settled_frequency(table, first, second, edges=edges)
    return late, early, _load(table, step, vctrl), _statistics(log)


def _step_control(lines, vctrl, step):
    """Replace the control source in lines by one that steps VCTRL by CHARGE_STEP at step."""
    control = [index for index, line in enumerate(lines) if line.startswith("vctl ")]
    if len(control) != 1:
        raise ngspice.SimulationError("the oscillator circuit has no single control source vctl")
    lines[control[0]] = (f"vctl ctl 0 pwl(0 {vctrl:.6g} {step:.6g} {vctrl:.6g} {step + EDGE:.6g} "
                         f"{vctrl + CHARGE_STEP:.6g})")


def settled_frequency(table, first, second, span=SETTLED_SPAN, agree=SETTLED_AGREE, edges=("rising", "falling")):
    """Frequencies (Hz) in the windows starting at first and second, which must agree within
    agree, timed on edges of ck0 - ck4. Returns (earlier, later)."""
    early = oscillator.frequency(table, first, first + span, edges)
    late = oscillator.frequency(table, second, second + span, edges)
    if not abs(late - early) <= agree:
        raise measure.MeasurementError(f"{early / 1e9:.6f} GHz at {first * 1e9:.1f} ns and {late / 1e9:.6f} GHz "
                                       f"at {second * 1e9:.1f} ns: not settled")
    return early, late


def _statistics(log):
    """Accepted time points and analysis time (s) that ngspice reports for the run."""
    found = ngspice.statistics(log)
    if "points" not in found or "cpu_s" not in found:
        raise ngspice.SimulationError("the run printed no statistics")
    return int(found["points"]), found["cpu_s"]


def _load(table, step, vctrl):
    time = table["time"]
    delivered = -np.concatenate(([0.0], np.cumsum(0.5 * np.diff(time) * (table["i(vctl)"][1:] + table["i(vctl)"][:-1]))))
    edges = measure.crossings(time, table["v(ck0)"] - table["v(ck4)"], 0.0, "rising")
    before, after = blocks.settled_charge(time, delivered, edges, step + EDGE / 2, CHARGE_WAIT)
    load = (after - before) / CHARGE_STEP - oscillator.CTRL_C
    if not load > 0:
        raise measure.MeasurementError(f"varactor load of {load:.3g} F at {vctrl:.3f} V")
    return load


def tuning(pool, vdd, folder, after=CHARGE_AFTER):
    """The bands near each target at three levels, chosen from the probe bands at
    mid window, with the varactor load stepped no earlier than after (s). Returns
    (levels, measured frequencies by code at each level, varactor loads at the
    levels, the band whose load is measured)."""
    low, high = oscillator.MARGIN, vdd - oscillator.MARGIN
    levels = (low, 0.5 * (low + high), high)
    probed, _ = pool.submit(level_run, vdd, levels[1], list(PROBE_CODES), folder, "probe").result()
    candidates = blocks.predict_bands(PROBE_CODES, [probed[code] for code in PROBE_CODES], TARGETS)
    last = candidates[len(candidates) // 2]
    known = [{}, dict(probed), {}]
    jobs = []
    for index, level in enumerate(levels):
        codes = [code for code in candidates if code not in known[index] and code != last] + [last]
        jobs.append(pool.submit(level_run, vdd, level, codes, folder, f"level{index}", charge=True, after=after))
    loads = []
    for index, job in enumerate(jobs):
        frequencies, load = job.result()
        known[index] = {**known[index], **frequencies}
        loads.append(load)
    return np.array(levels), known, np.array(loads), last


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
               "xpfd ref fb hold up dn miss vdd 0 pfd",
               "xbias en ibias vdd 0 cp_bias",
               "xcp up dn en out ibias code2 code1 code0 vdd 0 cp",
               # The detector's flip-flops are bistable, and at ss, -40 C and 1.26 V the operating point
               # found no solution without this guess.
               ".nodeset v(up)=0 v(dn)=0"]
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
