# ============================================================================
# logicloop.py  closed model loop around the control logic
# ============================================================================
"""Model loop with pll_ctrl in ngspice: the RTL through d_cosim, a banded
phase-domain oscillator and divider (model/vco_bands.va) and the behavioural
PFD, pump, bias and filter of model/behavioural.sp. Times are in seconds,
frequencies in Hz and voltages in volts."""
import csv
import math
import re
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pllsim import measure, ngspice

ROOT        = Path(__file__).resolve().parent.parent
OSDI        = ROOT / "build" / "osdi"
CONTROL     = ROOT / "build" / "rtl" / "pll_ctrl_cosim.vvp"
SEARCH      = ROOT / "rtl" / "band_search.sv"
BEHAVIOURAL = ROOT / "model" / "behavioural.sp"
MODULES     = ("vco_bands", "pfd", "cp", "cp_bias", "lpf")

BANDS         = 16
FRACTION_BITS = 20
V0            = 0.6
FREF          = 125e6
REF_DELAY     = 1e-9
REF_EDGE      = 50e-12
REF_SHARPNESS = REF_EDGE * math.pi * FREF / 1.0986123
FIRST_START   = 8
START_DELAY   = 5
SETTLE_BAND   = 50e-12
TAPS          = (0.268, 0.501, 0.733)   # preset taps of xschem/lpf.sch at tt (pump.preset), of VDD
STATUS        = ("lock", "loss", "calfail", "found", "searching")

# filter of xschem/lpf.sch at tt, wire loads in C3 and no varactor load
FILTER = {"r1": 11.8e3, "c1": 79e-12, "c2": 0.6e-12, "r3": 5.0e3, "c3": 0.40e-12}


class LoopError(RuntimeError):
    pass


# ---------------------------------------------------------------- band table

@dataclass(frozen=True)
class BandTable:
    """Oscillator frequency (Hz) of each band code (rows, 0 to 15) at each VCTRL (columns, V)."""
    vctrl: np.ndarray
    frequency: np.ndarray

    def __post_init__(self):
        vctrl = np.asarray(self.vctrl, dtype=float)
        frequency = np.asarray(self.frequency, dtype=float)
        if vctrl.ndim != 1 or vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
            raise LoopError("the table needs at least two VCTRL points in increasing order")
        if frequency.shape != (BANDS, vctrl.size):
            raise LoopError(f"the table holds {frequency.shape} frequencies, not {BANDS} bands by {vctrl.size}")
        if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
            raise LoopError("every frequency in the table must be positive and finite")
        object.__setattr__(self, "vctrl", vctrl)
        object.__setattr__(self, "frequency", frequency)

    @classmethod
    def from_csv(cls, path):
        """A table from rows of band, vctrl, frequency, with a header line of those names."""
        path = Path(path)
        if not path.is_file():
            raise LoopError(f"{path} is missing")
        rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
        reader = csv.DictReader(rows)
        if reader.fieldnames is None or not {"band", "vctrl", "frequency"} <= set(reader.fieldnames):
            raise LoopError(f"{path} has no band, vctrl and frequency columns")
        points = {}
        try:
            for row in reader:
                points[(int(row["band"]), float(row["vctrl"]))] = float(row["frequency"])
        except (TypeError, ValueError) as error:
            raise LoopError(f"{path}: {error}") from error
        vctrl = sorted({key[1] for key in points})
        if sorted({key[0] for key in points}) != list(range(BANDS)) or len(points) != BANDS * len(vctrl):
            raise LoopError(f"{path} does not give every band at every VCTRL point")
        return cls(np.array(vctrl), np.array([[points[(band, v)] for v in vctrl] for band in range(BANDS)]))

    def at(self, band, vctrl):
        """Frequency (Hz) of a band at vctrl, from its quadratic fit."""
        middle, gain, curve = self.fit()[band]
        x = np.asarray(vctrl, dtype=float) - V0
        return middle + x * (gain + x * curve)

    def fit(self):
        """Rows of (Hz at V0, Hz/V, Hz/V^2) for each band, a least-squares fit about V0."""
        order = min(2, self.vctrl.size - 1)
        rows = []
        for band in range(BANDS):
            coefficients = np.polyfit(self.vctrl - V0, self.frequency[band], order)[::-1]
            rows.append(tuple(np.pad(coefficients, (0, 3 - coefficients.size))))
        return rows


# ---------------------------------------------------------------- search residual

def search_residual(table, target, band, vctrl=V0):
    """Distance (steps) of a band at vctrl from the target (Hz), in steps to the neighbour band on the
    target's side, or to the other neighbour at an end of the table."""
    if not 0 <= band < BANDS or int(band) != band:
        raise LoopError(f"band {band!r} is not a code from 0 to {BANDS - 1}")
    if not isinstance(target, (int, float)) or not math.isfinite(target) or target <= 0:
        raise LoopError(f"target {target!r} is not a positive frequency")
    band = int(band)
    here = float(table.at(band, vctrl))
    toward = band + 1 if target < here else band - 1
    if not 0 <= toward < BANDS:
        toward = band - 1 if target < here else band + 1
    step = abs(here - float(table.at(toward, vctrl)))
    if step <= 0:
        raise LoopError(f"bands {band} and {toward} do not differ")
    return abs(target - here) / step


def reach(table, vdd=1.2, taps=TAPS):
    """Frequencies (Hz) of the lowest band at the low preset tap and of the highest band at the high one."""
    return float(table.at(BANDS - 1, taps[0] * vdd)), float(table.at(0, taps[-1] * vdd))


def edge_margin(path=SEARCH):
    """EDGE_MARGIN of the band search (Hz): how far an end band must pass the target at its preset edge."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} is missing")
    found = re.findall(r"parameter\s+logic\s*\[27:0\]\s*EDGE_MARGIN\s*=\s*28'd(\d+)", path.read_text())
    if len(found) != 1:
        raise LoopError(f"{path} gives no single EDGE_MARGIN")
    return int(found[0]) / (1 << FRACTION_BITS) * FREF


# ---------------------------------------------------------------- settings

def split_ratio(ratio):
    """Integer and 20-bit fraction of a divider ratio."""
    if not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or not 16 <= ratio < 32:
        raise LoopError(f"ratio {ratio!r} is outside 16 to 32")
    word = int(round(ratio * (1 << FRACTION_BITS)))
    return word >> FRACTION_BITS, word & ((1 << FRACTION_BITS) - 1)


@dataclass(frozen=True)
class Case:
    """One run: the band table, the ratio written with the first start, an optional second start
    (REF cycle and ratio), a forced band code, a frequency kick (start, length, Hz) or a ramp of the
    oscillator's frequency that then holds (start, length, Hz), a REF stop (start and length in s,
    level 0 or 1), and the loop's
    filter, pump current at the pump code written by the logic, bleed, supply and the filter's preset
    taps (low, mid and high, as fractions of the supply)."""
    table: BandTable
    ratio: float
    stop: float = 30e-6
    again_at: int = 0
    ratio2: float = 0.0
    override: int = -1
    kick: tuple = ()
    ramp: tuple = ()
    ref_gap: tuple = ()
    filter: dict = field(default_factory=lambda: dict(FILTER))
    icp: float = 50e-6
    code: int = 1
    bleed: float = 0.05
    vdd: float = 1.2
    taps: tuple = TAPS
    max_step: float = 1e-9

    @property
    def pump_code(self):
        if not isinstance(self.code, int) or not 0 <= self.code <= 7:
            raise LoopError(f"pump code {self.code!r} is not 0 to 7")
        if not self.icp > 0:
            raise LoopError(f"a pump current of {self.icp!r} A is not positive")
        return self.code

    @property
    def bias_current(self):
        """Bias of the behavioural pump, which multiplies it by (code + 1)."""
        return self.icp / (self.pump_code + 1)

    def gap_times(self):
        """Start and end (s) of the REF stop, moved to the middle of a REF phase at its level so that
        the stop adds no edge, and a whole number of REF cycles long."""
        if not self.ref_gap:
            return ()
        begin, length, level = self.ref_gap
        if level not in (0, 1) or not length > 0 or not begin > REF_DELAY:
            raise LoopError(f"REF stop {self.ref_gap!r} is not a start, a length and a level 0 or 1")
        middle = REF_DELAY + (0.25 if level else 0.75) / FREF
        begin = middle + round((begin - middle) * FREF) / FREF
        return begin, begin + max(1, round(length * FREF)) / FREF

    def start_time(self, second=False):
        """Time (s) of the REF edge at which the start bit of the first or second write is registered.
        The writes count REF cycles, so a REF stop before them delays them by its length."""
        cycle = (self.again_at if second else FIRST_START) + START_DELAY
        when = REF_DELAY + cycle / FREF
        if self.ref_gap:
            begin, end = self.gap_times()
            if begin < when:
                when += end - begin
        return when


# ---------------------------------------------------------------- deck

def _number(value):
    return f"{value:.10g}"


def deck(case):
    """The loop deck as text."""
    n_int, n_frac = split_ratio(case.ratio)
    n_int2, n_frac2 = split_ratio(case.ratio2) if case.again_at else (n_int, n_frac)
    if case.again_at and case.again_at <= FIRST_START + START_DELAY:
        raise LoopError("the second start must come after the first")
    if case.kick and case.ramp:
        raise LoopError("a run takes a kick or a ramp, not both")
    if case.override >= BANDS:
        raise LoopError(f"band {case.override} does not exist")
    for path in [OSDI / f"{module}.osdi" for module in MODULES] + [CONTROL]:
        if not path.is_file():
            raise LoopError(f"{path} is missing: run make osdi rtl")

    bands = " ".join(f"fmid_{band}={_number(middle)} gain_{band}={_number(gain)} curve_{band}={_number(curve)}"
                     for band, (middle, gain, curve) in enumerate(case.table.fit()))
    fnom = case.ratio * FREF
    if len(case.taps) != 3 or not 0 < case.taps[0] < case.taps[1] < case.taps[2] < 1:
        raise LoopError(f"preset taps {case.taps!r} are not three rising fractions of the supply")
    filter_values = " ".join([*(f"{key}={_number(value)}" for key, value in case.filter.items()),
                              *(f"{key}={_number(value)}" for key, value in zip(("low", "mid", "high"), case.taps))])
    if case.kick:
        begin, length, hertz = case.kick
        level = hertz / 1e9
        kick = (f"pwl(0 0 {_number(begin)} 0 {_number(begin + 1e-9)} {_number(level)} "
                f"{_number(begin + length)} {_number(level)} {_number(begin + length + 1e-9)} 0)")
    elif case.ramp:
        begin, length, hertz = case.ramp
        kick = f"pwl(0 0 {_number(begin)} 0 {_number(begin + length)} {_number(hertz / 1e9)})"
    else:
        kick = "0"
    if case.ref_gap:
        begin, end = case.gap_times()
        gate = (f"pwl(0 0 {_number(begin - REF_EDGE)} 0 {_number(begin)} 1 {_number(end - REF_EDGE)} 1 "
                f"{_number(end)} 0)")
        level = case.ref_gap[2]
    else:
        gate, level = "0", 0
    arguments = [f"+n_int={n_int}", f"+n_frac={n_frac}", f"+pump={case.pump_code}",
                 f"+override={case.override + 16 if case.override >= 0 else 0}", f"+first_at={FIRST_START}",
                 f"+again_at={case.again_at}", f"+n_int2={n_int2}", f"+n_frac2={n_frac2}"]
    words = "e6 e5 e4 e3 e2 e1 e0 c3 c2 c1 c0 b3 b2 b1 b0"
    # Only the traces that are read are kept: a 100 us run holds over 1 GB of vectors otherwise.
    probes = "v(phase) v(vctrl) v(b3) v(b2) v(b1) v(b0) " + " ".join(f"v({name})" for name in STATUS)
    digital_words = "d6 d5 d4 d3 d2 d1 d0 q3 q2 q1 q0 g3 g2 g1 g0"
    lines = [
        f"* model loop with the control logic at N = {case.ratio:.6f}",
        f".param vdd={_number(case.vdd)}",
        ".option method=trap chgtol=1e-12",
        ngspice.include(BEHAVIOURAL),
        "",
        "* ---------------------------------------------------------------- supply and reference",
        "* REF is a smooth function of time, with 50 ps edges, so that it sets no",
        "* breakpoints. The oscillator model bounds the step at its edges once the",
        "* PFD is released. A stop holds it at one level while the gate is high.",
        "vdd vdd 0 {vdd}",
        f"vgate gate 0 {gate}",
        f"bref refs 0 v={{vdd}}*(0.5*(1+tanh(sin({_number(2 * math.pi * FREF)}*(time-{_number(REF_DELAY)}))"
        f"/{_number(REF_SHARPNESS)}))*(1-v(gate))+{level}*v(gate))",
        "rref refs ref 200",
        f"vkick kick 0 {kick}",
        "",
        "* ---------------------------------------------------------------- loop",
        "xpfd ref fbl hold up dn miss vdd 0 pfd_model window=1",
        f"xcp up dn en pump ibias code2 code1 code0 vdd 0 cp_model bleed={_number(case.bleed)}",
        f"xbias biasen ibias vdd 0 cp_bias_model current={_number(case.bias_current)}",
        f"xlpf pump vctrl preset sel1 sel0 vdd 0 lpf_model {filter_values}",
        f"nvco vctrl b3 b2 b1 b0 {' '.join(words.split()[:11])} kick hold fb phase vdd 0 bands",
        f".model bands vco_bands {bands}",
        f"+ fnom={_number(fnom)} lead=15 fref={_number(FREF)} tref={_number(REF_DELAY)}",
        "rfb fb fbl 200",
        "",
        "* ---------------------------------------------------------------- logic",
        "* The bridges clock the logic and carry the window flag, and time no loop",
        "* edge. Reset is a pulse because a level held from t = 0 gives Icarus no",
        "* edge. The outputs",
        "* come 0.5 ns after the clock, longer than the steps near it, because a",
        "* shorter delay lets d_cosim ask Icarus to go back in time.",
        "vrst rsts 0 pwl(0 {vdd} 10p {vdd} 20p 0 40p 0 50p {vdd})",
        "aclock [ref fbl rsts miss] [ref_d fb_d rst_d miss_d] clock_bridge",
        ".model clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p",
        f"alogic [ref_d fb_d rst_d miss_d] [{digital_words} hold_d en_d biasen_d preset_d sel1_d sel0_d k2 k1 k0 "
        "searching_d found_d lock_d loss_d fail_d] control",
        f".model control d_cosim simulation=\"ivlng\" sim_args=[\"{CONTROL.name}\" "
        + " ".join(f'"{argument}"' for argument in arguments) + "] delay=0.5n",
        f"aword [{digital_words} searching_d found_d lock_d loss_d fail_d] [{words} searching found lock loss calfail] "
        "word_bridge",
        ".model word_bridge dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p",
        "alevel [hold_d en_d biasen_d preset_d sel1_d sel0_d k2 k1 k0] [hold en biasen preset sel1 sel0 code2 code1 code0] "
        "level_bridge",
        ".model level_bridge dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p",
        "",
        "* ---------------------------------------------------------------- start",
        f".ic v(pump)={_number(0.5 * case.vdd)} v(vctrl)={_number(0.5 * case.vdd)} v(xlpf.n1)={_number(0.5 * case.vdd)}",
        "",
        ".control",
        "set num_threads=1",
        *[f"pre_osdi {ngspice.command_path(OSDI / (module + '.osdi'))}" for module in MODULES],
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {probes}",
        f"tran 10p {_number(case.stop)} 0 {_number(case.max_step)}",
        f"wrdata {ngspice.command_path('loop.txt')} {probes}",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- measurement

@dataclass(frozen=True)
class Result:
    """A run's traces and CPU time (s). Status traces are 0 or 1 at each time point."""
    time: np.ndarray
    phase: np.ndarray
    vctrl: np.ndarray
    band: np.ndarray
    status: dict
    cpu: float
    points: int


def rises(time, flag, start=0.0):
    """Times (s) after start at which a 0/1 trace goes high."""
    edges = measure.crossings(time, flag, 0.5, "rising")
    return edges[edges >= start]


def final(time, flag):
    """Level (0 or 1) of a 0/1 trace at the end of the run."""
    flag = np.asarray(flag, dtype=float)
    if flag.size == 0 or not np.all(np.isfinite(flag)):
        raise LoopError("the trace is empty or not finite")
    return int(flag[-1] > 0.5)


def final_offset(result, cycles=64):
    """Oscillator frequency less fnom (Hz) over the last cycles REF cycles of a run: the slope of the
    excess phase."""
    time, phase = np.asarray(result.time, dtype=float), np.asarray(result.phase, dtype=float)
    begin = time[-1] - cycles / FREF
    if begin <= time[0] or not np.all(np.isfinite(phase)):
        raise LoopError("the run is shorter than the cycles asked for, or its phase is not finite")
    chosen = time >= begin
    return float(np.polyfit(time[chosen], phase[chosen], 1)[0])


def band_at(time, band, when):
    """Band code in force at a time (s)."""
    time = np.asarray(time, dtype=float)
    if when < time[0] or when > time[-1]:
        raise LoopError(f"{when:.3e} s is outside the run")
    return int(round(float(np.interp(when, time, band))))


def timing_error(time, phase, fnom, start, stop):
    """REF edge times (s) from start to stop and the timing error (s) at each, from the excess VCO phase
    (cycles) against fnom. It holds an arbitrary constant, which settling takes out."""
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.ndim != 1 or time.shape != phase.shape or time.size < 2 or not np.all(np.isfinite(phase)):
        raise LoopError("time and phase must be finite and of one length")
    if fnom <= 0:
        raise LoopError("fnom must be positive")
    first = REF_DELAY + math.ceil((start - REF_DELAY) * FREF) / FREF
    edges = np.arange(first, min(stop, time[-1]), 1 / FREF)
    if edges.size < 8:
        raise LoopError("the run holds too few REF edges")
    return edges, np.interp(edges, time, phase) / fnom


def lock_time_of(result, start, fnom, band=SETTLE_BAND):
    """Time (s) from start to the later of the last rise of the lock flag and the settling of the timing
    error within band. Raises when the run ends unlocked or with a calibration failure."""
    if final(result.time, result.status["calfail"]):
        raise LoopError("the search ended in cal_fail")
    if not final(result.time, result.status["lock"]):
        raise LoopError("the run ends without lock")
    flag = rises(result.time, result.status["lock"], start)
    if flag.size == 0:
        raise LoopError("the lock flag never rose after the start")
    edges, error = timing_error(result.time, result.phase, fnom, start, result.time[-1])
    try:
        settle = measure.settle_time(edges, error, band=band, start=start)
    except measure.MeasurementError as problem:
        raise LoopError(f"the phase error does not settle: {problem}") from problem
    return max(float(flag[-1]), start + settle) - start


# ---------------------------------------------------------------- run

def run(case, folder, name="logicloop", minutes=10, keep=True):
    """Write and run the deck in folder. Returns a Result. Without keep, the traces are deleted once read."""
    folder = Path(folder)
    text = deck(case)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = ngspice.run(text, folder, name, minutes, links=[CONTROL])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    accepted = [int(value) for value in re.findall(r"Accepted timepoints\s*=\s*(\d+)", log)]
    if not accepted:
        raise LoopError(f"{name}: ngspice printed no time-point count")
    table = ngspice.read_table(folder / "loop.txt")
    wanted = ["v(phase)", "v(vctrl)", "v(b3)", "v(b2)", "v(b1)", "v(b0)"] + [f"v({key})" for key in STATUS]
    if missing := [key for key in wanted if key not in table]:
        raise LoopError(f"{name}: loop.txt lacks {', '.join(missing)}")
    band = sum(weight * np.round(table[f"v(b{bit})"]) for bit, weight in ((3, 8), (2, 4), (1, 2), (0, 1)))
    if not keep:
        (folder / "loop.txt").unlink()
    return Result(time=table["time"], phase=table["v(phase)"], vctrl=table["v(vctrl)"], band=band,
                  status={key: table[f"v({key})"] for key in STATUS}, cpu=cpu, points=accepted[-1])


def lock_time(table: BandTable, ratio: float, folder, *, filter: dict, icp: float, code: int, bleed: float = 0.05,
              vdd: float = 1.2, stop: float = 20e-6, minutes: int = 10) -> float:
    case = Case(table=table, ratio=ratio, stop=stop, filter=dict(filter), icp=icp, code=code, bleed=bleed, vdd=vdd)
    result = run(case, folder, minutes=minutes)
    return lock_time_of(result, case.start_time(), ratio * FREF)


# ---------------------------------------------------------------- case checks

def best_band(table, target, vctrl=V0):
    """Band code whose frequency at vctrl lies nearest the target (Hz)."""
    return int(np.argmin([abs(float(table.at(band, vctrl)) - target) for band in range(BANDS)]))


def lock_problems(result, table, ratio, start, stop=None, residual=0.7, lock_limit=20e-6, band=None):
    """What is wrong with a run that must lock at ratio after start (and before stop): cal_fail, no lock,
    a loss, a lock later than lock_limit, or a band further than residual steps from the target (or other
    than band, where one is given)."""
    stop = result.time[-1] if stop is None else stop
    window = (result.time >= start) & (result.time <= stop)
    if np.count_nonzero(window) < 2:
        return [f"the run holds nothing between {start:.3e} and {stop:.3e} s"]
    time = result.time[window]
    problems = []
    if final(time, result.status["calfail"][window]):
        problems.append("cal_fail is set")
    if not final(time, result.status["lock"][window]):
        problems.append("no lock at the end")
    flag = rises(time, result.status["lock"][window], start)
    if flag.size and flag[0] - start > lock_limit:
        problems.append(f"lock {1e6 * (flag[0] - start):.2f} us after start")
    if np.any(result.status["loss"][window][np.searchsorted(time, start + 4 / FREF):] > 0.5):
        problems.append("loss is set")
    found = band_at(result.time, result.band, stop)
    distance = search_residual(table, ratio * FREF, found)
    if band is not None and found != band:
        problems.append(f"band {found} in place of band {band}")
    elif band is None and distance > residual:
        problems.append(f"band {found} lies {distance:.2f} steps from the target")
    return problems


def cal_fail_problems(result, start):
    """What is wrong with a run whose target no band reaches: cal_fail missing at the end, or a lock or a
    found band claimed after start."""
    problems = []
    if not final(result.time, result.status["calfail"]):
        problems.append("cal_fail is not set")
    for key in ("lock", "found"):
        if rises(result.time, result.status[key], start).size or final(result.time, result.status[key]):
            problems.append(f"{key} is claimed")
    return problems


def sweep_problems(table, lines, residual=0.7, margin=0.25, vdd=1.2, edge=None, taps=TAPS):
    """Problems and the worst residual (steps) of a search sweep. Each line reads
    'search ratio=WORD band=B cal_fail=F cycles=C'. Beyond the mid-window frequency of an end band, its
    reach is taken edge (Hz, the search's EDGE_MARGIN unless given) inside its preset edge. Targets that
    miss that reach by more than margin steps must end in cal_fail, and those inside it by more than
    margin, or between the mid-window frequencies of the end bands, must not. Targets between those
    frequencies must end within residual steps."""
    pattern = re.compile(r"^search ratio=(\d+) band=(\d+) cal_fail=([01]) cycles=(\d+)$")
    edge = edge_margin() if edge is None else edge
    low, high = reach(table, vdd, taps)
    bottom, top = float(table.at(BANDS - 1, V0)), float(table.at(0, V0))
    low_step = abs(float(table.at(BANDS - 2, taps[0] * vdd)) - low)
    high_step = abs(high - float(table.at(1, taps[-1] * vdd)))
    low, high = low + edge, high - edge
    problems, worst, seen = [], 0.0, 0
    for line in lines:
        if not line.startswith("search"):
            continue
        match = pattern.match(line.strip())
        if not match:
            raise LoopError(f"unreadable sweep line: {line!r}")
        word, band, failed = int(match.group(1)), int(match.group(2)), match.group(3) == "1"
        target = word / (1 << FRACTION_BITS) * FREF
        seen += 1
        beyond = max((low - target) / low_step if target < bottom else -math.inf,
                     (target - high) / high_step if target > top else -math.inf)
        if beyond > margin and not failed:
            problems.append(f"{target / 1e9:.5f} GHz misses every band by {beyond:.2f} steps without cal_fail")
        elif beyond < -margin and failed:
            problems.append(f"{target / 1e9:.5f} GHz is in reach but ends in cal_fail")
        if bottom <= target <= top and not failed:
            distance = search_residual(table, target, band)
            worst = max(worst, distance)
            if distance > residual:
                problems.append(f"{target / 1e9:.5f} GHz ends in band {band}, {distance:.2f} steps away")
    if seen == 0:
        raise LoopError("the sweep printed no result")
    return problems, worst


# ---------------------------------------------------------------- restart and time-out checks

def status_fields(lines, kind):
    """Integer fields of the one testbench line that reads 'kind key=value ...'."""
    found = [line.strip() for line in lines if line.startswith(kind + " ")]
    if len(found) != 1:
        raise LoopError(f"the testbench printed {len(found)} '{kind}' lines, not one")
    fields = {}
    for item in found[0].split()[1:]:
        key, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"-?\d+", value):
            raise LoopError(f"unreadable field {item!r} in {found[0]!r}")
        fields[key] = int(value)
    return fields


def restart_problems(fields, slack=2):
    """What is wrong with a search started again while one ran: no band found, or a band, tap, cal_fail or
    search time (REF cycles, within slack) other than those of a single start of the same ratio."""
    needed = ("single_band", "single_tap", "single_fail", "single_cycles", "band", "tap", "cal_fail", "cycles", "found")
    if missing := [key for key in needed if key not in fields]:
        raise LoopError(f"the restart result lacks {', '.join(missing)}")
    problems = []
    if not fields["found"] and not fields["cal_fail"]:
        problems.append(f"no result {fields['cycles']} cycles after the second start")
    for key in ("band", "tap"):
        if fields[key] != fields[f"single_{key}"]:
            problems.append(f"{key} {fields[key]} in place of {fields[f'single_{key}']}")
    if fields["cal_fail"] != fields["single_fail"]:
        problems.append(f"cal_fail {fields['cal_fail']} in place of {fields['single_fail']}")
    if abs(fields["cycles"] - fields["single_cycles"]) > slack:
        problems.append(f"the search took {fields['cycles']} cycles against {fields['single_cycles']}")
    return problems


def unlocked_problems(fields, lock_cycles, forced, slack=2):
    """What is wrong with a release that never locks: cal_fail not set within slack REF cycles of
    lock_cycles, a lock shown, or band_found set with a forced band (or never set with a searched one)."""
    needed = ("cycles", "found_seen", "lock", "lock_seen", "cal_fail")
    if missing := [key for key in needed if key not in fields]:
        raise LoopError(f"the time-out result lacks {', '.join(missing)}")
    problems = []
    if not fields["cal_fail"]:
        problems.append("cal_fail is not set")
    elif not lock_cycles <= fields["cycles"] <= lock_cycles + slack:
        problems.append(f"cal_fail {fields['cycles']} cycles after release, not {lock_cycles}")
    if fields["lock"] or fields["lock_seen"]:
        problems.append("lock is claimed")
    if forced and fields["found_seen"]:
        problems.append("band_found is set with a forced band")
    if not forced and not fields["found_seen"]:
        problems.append("band_found never rose in the search")
    return problems
