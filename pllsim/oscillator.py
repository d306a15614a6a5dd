# ============================================================================
# oscillator.py  RTW oscillator runs, tuning curves and fits
# ============================================================================
"""Transient runs of the RTW oscillator (spice/rtw_osc.sp on the corner's leaf
netlist) with its buffers loaded, and the figures drawn from them.

Times are in seconds, frequencies in Hz, voltages in volts and phases in
degrees. A run that fails, or a waveform that does not give a figure, raises
rather than return a default.
"""
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from . import measure, ngspice
from .measure import MeasurementError
from .ngspice import SimulationError

SPICE    = ngspice.ROOT / "spice" / "rtw_osc.sp"
BANDS    = 16
NODES    = 8

# ---------------------------------------------------------------- bench settings
STEP          = 5e-12     # 50 steps a cycle at 4 GHz
MARGIN        = 0.3       # pump window is MARGIN to VDD - MARGIN
LOAD          = 30e-15    # each phase tap
DIVIDER_WIRE  = 15e-15    # divider tap buffer to the CML stage's clock pins
DIVIDER_OUT   = 10e-15    # stage output wires; the shifter behind them is left out
CTRL_R        = 100.0     # filter output seen from vctrl
CTRL_C        = 1e-12
BAND_R        = 200.0     # buffered register output: each band line carries about 1 pF of gates
EDGE          = 50e-12
START         = 8e-9      # worst start that osc_start allows (6 ns), plus 2 ns
SETTLE        = 1.0e-9    # after a band change: bottom-plate bias and amplitude
SETTLE_OCTAVE = 0.3e-9    # more for each octave of the largest bit that turns on
MEASURE       = 0.5e-9
TAIL          = 0.4e-9    # past the last window, so the cycle that a late edge opens there closes
RESIDUAL      = 0.7       # search residual in bank steps
KICK          = "pulse(0 1m 50p 20p 20p 100p 1)"
RELEASE       = 0.6e-9    # backward wave: ramp 0.3 ns, hold, release by RELEASE
TENTH         = 0.1
TENTH_RANGE   = (0.07, 0.13)
HOLD          = 20e-9     # a held backward wave and a slow turn look alike for the first 10 ns
NOISE_SPAN    = 10e-9     # seeds the contest of the two waves; later it would only cut time steps
PLATES        = tuple(f"v(xosc.xbank0_{bit}.pa)" for bit in (3, 2, 1, 0))
NOISE_SIGMA   = 2e-6      # device noise is silent in transient: seeded currents stand in
NOISE_STEP    = 50e-12    # coarse, because every PWL point is a breakpoint that cuts the step
NOISE_SEED    = 1
WORKERS       = 2


# ---------------------------------------------------------------- decks

def deck(title, circuit, probes, stop, data):
    """A transient deck on the corner's header and leaf netlist that writes probes to data.
    ngspice's statistics close the log."""
    commands = ngspice.transient(probes, STEP, stop, data) + ["rusage all"]
    return ngspice.deck(title, circuit, commands, includes=(SPICE,))


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def _steps(levels, edge=EDGE):
    """PWL points of a line that holds levels[i] from changes[i]: list of (time, level)."""
    points = [(0.0, levels[0][1])]
    for (_, before), (time, after) in zip(levels, levels[1:]):
        if after != before:
            points += [(time, before), (time + edge, after)]
    return points


def divider(vdd):
    """The first CML 2/3 stage on the divider taps, with its bias and wires, on a
    supply of its own so that i(vdd) stays the oscillator's. modin is held low,
    so the stage divides by 2."""
    return [f"vdiv vdd_div 0 {vdd}",
            f"xwdivp divp 0 cparasitic C={DIVIDER_WIRE:.4g}",
            f"xwdivn divn 0 cparasitic C={DIVIDER_WIRE:.4g}",
            "xdivbias divb0 divb1 vdd_div 0 cml_bias",
            "xdiv divp divn 0 vdd_div divqp divqn divb0 vdd_div 0 cml_div23",
            f"xwdivqp divqp 0 cparasitic C={DIVIDER_OUT:.4g}",
            f"xwdivqn divqn 0 cparasitic C={DIVIDER_OUT:.4g}",
            f"xwdivb0 divb0 0 cparasitic C={DIVIDER_WIRE:.4g}"]


def oscillator(vdd, vctrl, codes, loads=LOAD, temp=None):
    """Supplies, control sources and loads around one rtw_osc instance (xosc).
    codes is a list of (time, band code) that the band lines step through, and
    vctrl a level or a list of (time, level) that steps with it. A temperature
    given here replaces the corner's."""
    lines = [] if temp is None else [f".temp {temp}"]
    control = _pwl(_steps(vctrl)) if isinstance(vctrl, (list, tuple)) else f"{vctrl}"
    lines += [f"vdd vdd 0 {vdd}",
              f"vctl ctl 0 {control}",
              f"rctl ctl vctrl {CTRL_R}",
              f"cctl vctrl 0 {CTRL_C}"]
    for bit in (3, 2, 1, 0):
        levels = [(time, vdd * ((code >> bit) & 1)) for time, code in codes]
        lines += [f"vband{bit} drive{bit} 0 {_pwl(_steps(levels))}",
                  f"rband{bit} drive{bit} band{bit} {BAND_R}"]
    lines.append("xosc vctrl band3 band2 band1 band0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 divp divn vdd 0 rtw_osc")
    lines += [f"cload{tap} ck{tap} 0 {loads}" for tap in range(8)]
    return lines + divider(vdd)


def kick():
    return [f"ikick 0 xosc.a0 {KICK}"]


def wave(frequency, current, backward=True, ramp=0.3e-9, release=RELEASE, fall=0.1e-9):
    """Current sources that set up a travelling wave on both lines, then let go.
    Node k of a forward wave lags node k-1 by 180/NODES degrees."""
    sign = 1 if backward else -1
    envelope = (f"(time<{ramp} ? 0.5-0.5*cos(pi*time/{ramp}) : (time<{release - fall} ? 1 : "
                f"(time<{release} ? 0.5+0.5*cos(pi*(time-{release - fall})/{fall}) : 0)))")
    lines = []
    for node in range(NODES):
        phase = sign * node * math.pi / NODES
        drive = f"{current:.6g}*{envelope}*sin(2*pi*{frequency:.6g}*time+{phase:.6f})"
        lines += [f"bwavea{node} 0 xosc.a{node} i={drive}",
                  f"bwaveb{node} 0 xosc.b{node} i=-{drive}"]
    return lines


def noise(stop, sigma=NOISE_SIGMA, step=NOISE_STEP, seed=NOISE_SEED):
    """Seeded random currents into every line node."""
    generator = np.random.default_rng(seed)
    times = np.arange(0.0, stop + step, step)
    lines = []
    for node in range(NODES):
        for line in "ab":
            values = generator.normal(0.0, sigma, times.size)
            lines.append(f"inoise{line}{node} 0 xosc.{line}{node} {_pwl(zip(times, values))}")
    return lines


def _simulate(name, circuit, probes, stop, folder):
    data = f"{name}.dat"
    ngspice.run(deck(name, circuit, probes, stop, data), folder, name)
    return ngspice.read_table(Path(folder) / data)


def _column(table, probe):
    key = probe.lower()
    if key not in table:
        raise SimulationError(f"{probe} is missing from the run's table")
    return table[key]


# ---------------------------------------------------------------- figures of one run

def frequency(table, start, stop, edges=("rising", "falling")):
    """Oscillation frequency from the differential tap ck0 - ck4, timed on both
    edges so that a window of 1.5 cycles still holds three crossings. Under
    mismatch the two half periods differ, so a short window timed on both edges
    reads high or low by whether it holds an odd count of them; edges=("rising",)
    times whole periods only."""
    time = _column(table, "time")
    difference = _column(table, "v(ck0)") - _column(table, "v(ck4)")
    found = np.sort(np.concatenate([measure.crossings(time, difference, 0.0, edge) for edge in edges]))
    found = found[(found >= start) & (found <= stop)]
    if found.size < 3:
        raise MeasurementError(f"{found.size} crossings of ck0 - ck4 in {start:.3g}-{stop:.3g} s, at least 3 are needed")
    return float((found.size - 1) / (len(edges) * (found[-1] - found[0])))


def rotation(table, vdd, start, stop):
    """Phase of CK1 after CK0, 45 degrees for a forward wave."""
    return measure.phase_deg(_column(table, "time"), _column(table, "v(ck1)"), _column(table, "v(ck0)"), vdd / 2, start, stop)


def swing(time, a, b, start, stop):
    """Half the peak-to-peak of a - b inside [start, stop]: the differential amplitude."""
    time, a, b = (np.asarray(values, dtype=float) for values in (time, a, b))
    if time.ndim != 1 or a.shape != time.shape or b.shape != time.shape:
        raise MeasurementError("time and line waveforms differ in shape")
    difference = a - b
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(difference[inside])):
        raise MeasurementError(f"no usable samples of the lines in {start:.3g}-{stop:.3g} s")
    return float(np.ptp(difference[inside]) / 2)


# ---------------------------------------------------------------- tuning sweeps

def settling(before, after, settle=SETTLE, octave=SETTLE_OCTAVE):
    """Wait after a band change. A bit that turns on conducts only once its bottom
    plates have discharged through the bias resistors, and the error that is
    left grows with the bit's weight, so the wait grows with its octave."""
    rising = after & ~before
    return settle + octave * (rising.bit_length() - 1) if rising else settle


def schedule(codes, start=START, settle=SETTLE, span=MEASURE):
    """Band steps of one run and the measuring windows that follow each step."""
    steps, windows, time = [], [], 0.0
    for index, code in enumerate(codes):
        if not 0 <= code < BANDS:
            raise ValueError(f"band code {code} is outside 0-{BANDS - 1}")
        begin = time
        time += start if index == 0 else settling(codes[index - 1], code, settle)
        steps.append((begin, code))
        windows.append((code, time, time + span))
        time += span
    return steps, windows, time + TAIL


def sweep(vdd, vctrl, codes, folder, name, temp=None, start=START):
    """One run through the band codes, started by a kick on node a0 and first
    read after start. vctrl is one level for the whole run or a level for each
    code, which steps with the band lines. Returns a list of dicts: code, vctrl,
    frequency, swing, rotation, power and plate (highest bank bottom-plate
    voltage of node 0 in the window)."""
    steps, windows, stop = schedule(codes, start)
    voltages = list(vctrl) if isinstance(vctrl, (list, tuple, np.ndarray)) else [vctrl] * len(steps)
    if len(voltages) != len(steps):
        raise ValueError(f"{len(voltages)} vctrl levels for {len(steps)} band codes")
    control = [(time, float(level)) for (time, _), level in zip(steps, voltages)]
    control = control[0][1] if len(set(voltages)) == 1 else control
    probes = ["v(ck0)", "v(ck4)", "v(ck1)", "v(xosc.a0)", "v(xosc.b0)", "i(vdd)", *PLATES]
    table = _simulate(name, oscillator(vdd, control, steps, temp=temp) + kick(), probes, stop, folder)
    time = _column(table, "time")
    plates = np.max([_column(table, probe) for probe in PLATES], axis=0)
    results = []
    for (code, begin, end), level in zip(windows, voltages):
        inside = (time >= begin) & (time <= end)
        results.append(dict(
            code=code, vctrl=float(level),
            frequency=frequency(table, begin, end),
            swing=swing(time, _column(table, "v(xosc.a0)"), _column(table, "v(xosc.b0)"), begin, end),
            rotation=rotation(table, vdd, begin, end),
            power=measure.mean_power(time, -_column(table, "i(vdd)"), vdd, begin, end),
            plate=float(plates[inside].max())))
    return results


def levels(vdd, count=5):
    """vctrl levels from one end of the pump window to the other."""
    low, high = MARGIN, vdd - MARGIN
    if count < 3 or high <= low:
        raise ValueError(f"{count} levels over {low}-{high} V")
    return list(np.linspace(low, high, count))


def tuning(vdd, folder, codes=range(BANDS), count=5, voltages=None):
    """Tuning curves: one run for each vctrl level, WORKERS at a time. Returns
    (vctrl array, curves [band, level] in Hz with rows in the order of codes,
    list of every window's results)."""
    codes = list(codes)
    voltages = levels(vdd, count) if voltages is None else list(voltages)
    jobs = [(vdd, voltage, codes, folder, f"tune{index}") for index, voltage in enumerate(voltages)]
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda job: sweep(*job), jobs))
    return np.array(voltages), curves_of(runs, codes), [result for run in runs for result in run]


def curves_of(runs, codes):
    """Frequencies [code, run] from sweeps that each visit every code once."""
    table = []
    for code in codes:
        row = [[result["frequency"] for result in run if result["code"] == code] for run in runs]
        if any(len(found) != 1 for found in row):
            raise MeasurementError(f"band {code} is not measured exactly once in every run")
        table.append([found[0] for found in row])
    return np.array(table)


def search_band(ends, target):
    """Band that a search settles on for target: among the bands whose window
    reaches it, the one whose window centre lies nearest. ends holds each
    band's frequencies at both window ends, rows in code order."""
    ends = np.asarray(ends, dtype=float)
    if ends.ndim != 2 or ends.shape[1] != 2 or not np.all(np.isfinite(ends)):
        raise MeasurementError("window ends must be a finite [band, 2] table")
    lower, upper = ends.min(axis=1), ends.max(axis=1)
    reaching = np.flatnonzero((lower <= target) & (target <= upper))
    if reaching.size == 0:
        raise MeasurementError(f"no band reaches {target / 1e9:.4f} GHz")
    centres = (lower + upper) / 2
    return int(reaching[np.argmin(np.abs(centres[reaching] - target))])


def lock_point(vctrl, curve, target):
    """VCTRL (V) at which one band reaches target (Hz), on a monotone cubic
    through the measured levels. The curve must cross the target exactly once."""
    linear = measure.lock_voltage(vctrl, curve, target)
    vctrl = np.asarray(vctrl, dtype=float)
    offset = PchipInterpolator(vctrl, np.asarray(curve, dtype=float) - target)
    index = int(np.clip(np.searchsorted(vctrl, linear, side="right") - 1, 0, vctrl.size - 2))
    low, high = vctrl[index], vctrl[index + 1]
    for end in (low, high):
        if offset(end) == 0:
            return float(end)
    return float(brentq(offset, low, high, xtol=1e-6))


def frozen_reach(target, running, ends, step, residual=RESIDUAL):
    """Reach of a frozen band from its calibration VCTRL after the conditions drift.

    The band was calibrated to target at one condition and held; running is its
    frequency at the other condition at the calibration VCTRL, and ends are its
    frequencies there at the two ends of the pump window. The drift (running -
    target) is signed. The loop must pull the frequency back by the drift and
    still cover the search residual of residual * step either way, so the side
    towards lower frequency needs residual * step + drift and the side towards
    higher frequency residual * step - drift. The ratio is the least, over the
    sides whose need is positive, of the reach on that side over its need."""
    values = np.array([target, running, *np.ravel(ends), step], dtype=float)
    if values.size != 5 or not np.all(np.isfinite(values)):
        raise MeasurementError("target, running frequency, two window ends and step must be finite numbers")
    if not (target > 0 and step > 0 and residual > 0):
        raise MeasurementError(f"target {target}, step {step} and residual {residual} must be positive")
    lowest, highest = min(ends), max(ends)
    drift = running - target
    sides = {"lower": (running - lowest, residual * step + drift),
             "higher": (highest - running, residual * step - drift)}
    ratios = {side: reach / need for side, (reach, need) in sides.items() if need > 0}
    return dict(drift=drift, lower=sides["lower"][0], higher=sides["higher"][0],
                need_lower=sides["lower"][1], need_higher=sides["higher"][1], ratio=min(ratios.values()))


def least_reach(cases):
    """The case of least ratio among frozen_reach results."""
    cases = list(cases)
    if not cases:
        raise MeasurementError("no frozen-band case to judge")
    return min(cases, key=lambda case: case["ratio"])


# ---------------------------------------------------------------- starts

def start_from_kick(vdd, vctrl, code, folder, stop=10e-9, name="kick"):
    """Rotation at the end of a start from a current kick on node a0 alone."""
    probes = ["v(ck0)", "v(ck1)"]
    table = _simulate(name, oscillator(vdd, vctrl, [(0.0, code)]) + kick(), probes, stop, folder)
    return rotation(table, vdd, stop - 2e-9, stop)


def start_from_backward(vdd, vctrl, code, frequency, full, folder, stop=10e-9, name="backward", history=False):
    """Rotation at the end of a start from a backward wave released at a tenth
    of full swing. A short run with a trial current scales the drive, because
    the swing at release grows in proportion to it. Returns (rotation, swing at
    release as a share of full), and with history also the time the wave has
    turned forward for good. A release outside TENTH_RANGE raises."""
    probes = ["v(ck0)", "v(ck1)", "v(xosc.a0)", "v(xosc.b0)"]
    base = oscillator(vdd, vctrl, [(0.0, code)])
    trial = 20e-6
    table = _simulate(f"{name}_trial", base + wave(frequency, trial) + noise(RELEASE + 0.1e-9),
                      probes, RELEASE + 0.1e-9, folder)
    reached = swing(_column(table, "time"), _column(table, "v(xosc.a0)"), _column(table, "v(xosc.b0)"),
                    RELEASE - 0.15e-9, RELEASE)
    if not reached > 0:
        raise MeasurementError("the backward wave did not build up in the trial run")
    current = trial * TENTH * full / reached

    table = _simulate(name, base + wave(frequency, current) + noise(min(stop, NOISE_SPAN)), probes, stop, folder)
    time = _column(table, "time")
    share = swing(time, _column(table, "v(xosc.a0)"), _column(table, "v(xosc.b0)"), RELEASE - 0.15e-9, RELEASE) / full
    if not TENTH_RANGE[0] <= share <= TENTH_RANGE[1]:
        raise MeasurementError(f"the backward wave was released at {share:.3f} of full swing, not a tenth")
    final = rotation(table, vdd, stop - 2e-9, stop)
    if not history:
        return final, share
    return final, share, turned(table, vdd, RELEASE, stop)


def turned(table, vdd, start, stop, span=1e-9, low=40.0, high=50.0):
    """Start of the first 1 ns window after which every window reads a forward
    rotation, or stop when the last window does not."""
    begins = np.arange(start, stop - span + 1e-15, span)
    forward = []
    for begin in begins:
        try:
            forward.append(low <= rotation(table, vdd, begin, begin + span) <= high)
        except MeasurementError:
            forward.append(False)
    if not forward or not forward[-1]:
        return stop
    last = len(forward) - 1
    while last > 0 and forward[last - 1]:
        last -= 1
    return float(begins[last])


# ---------------------------------------------------------------- fits for the loop model

def fit(vctrl, frequencies, order=2):
    """Least-squares polynomial f(vctrl), highest power first (numpy.polyval order)."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequencies.shape:
        raise MeasurementError("vctrl and frequencies differ in shape")
    if vctrl.size < order + 1 or np.unique(vctrl).size < order + 1:
        raise MeasurementError(f"{np.unique(vctrl).size} distinct vctrl values cannot fix a fit of order {order}")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise MeasurementError("vctrl or frequencies hold values that are not finite, or frequencies not positive")
    return np.polyfit(vctrl, frequencies, order)


def fit_band(code, vctrl, folder, vdd=None):
    """Short run for another bench: frequencies of one band at a few vctrl values
    (one run each, started by a kick) and their least-squares quadratic.
    Returns (frequencies in Hz, coefficients, highest power first)."""
    vdd = ngspice.vdd() if vdd is None else vdd
    vctrl = [float(value) for value in vctrl]
    jobs = [(vdd, value, [code], folder, f"fit{code}_{index}") for index, value in enumerate(vctrl)]
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda job: sweep(*job), jobs))
    frequencies = np.array([run[0]["frequency"] for run in runs])
    return frequencies, fit(vctrl, frequencies, order=min(2, len(vctrl) - 1))
