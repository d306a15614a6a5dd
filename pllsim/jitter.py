# ============================================================================
# jitter.py  phase-noise and jitter budget of the closed loop
# ============================================================================
"""Model estimate of the output's phase noise and rms jitter from .noise,
impulse sensitivity and assumed sources. Nothing here is a simulated random
jitter.

Spectra are single-sided. S_phi is in rad^2/Hz and L = S_phi / 2.
"""
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.signal import welch

from . import loopmath, measure
from .isf import subcircuit
from .measure import MeasurementError

LOW_HZ      = 10e3
HIGH_HZ     = 62.5e6
FINE        = 200              # points a decade of the integration grid
KINDS       = ("oscillator", "current", "control", "input")


# ---------------------------------------------------------------- inputs

def _real(name, value, positive=True):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} = {value!r} is not a number") from error
    if not math.isfinite(number) or (number <= 0 if positive else number < 0):
        raise MeasurementError(f"{name} = {value!r} must be finite and {'positive' if positive else 'not negative'}")
    return number


def table(name, offsets, psd):
    """A noise table checked: offsets finite, positive and strictly increasing,
    one finite PSD of zero or more for each. Returns both as arrays."""
    try:
        offsets = np.asarray(offsets, dtype=float)
        psd = np.asarray(psd, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"noise table {name} is not numeric: {error}") from error
    if offsets.ndim != 1 or offsets.size < 2 or psd.shape != offsets.shape:
        raise MeasurementError(f"noise table {name} needs two or more offsets and one PSD value for each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(psd))):
        raise MeasurementError(f"noise table {name} holds values that are not finite")
    if np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise MeasurementError(f"offsets of noise table {name} must be positive and strictly increasing")
    if np.any(psd < 0):
        raise MeasurementError(f"noise table {name} holds a negative PSD")
    return offsets, psd


def resample(name, offsets, psd, grid):
    """The table's PSD at the grid's offsets, log-log between its points where
    both are positive. A grid that reaches outside the table raises."""
    offsets, psd = table(name, offsets, psd)
    grid = np.asarray(grid, dtype=float)
    if grid.min() < offsets[0] * (1 - 1e-9) or grid.max() > offsets[-1] * (1 + 1e-9):
        raise MeasurementError(f"noise table {name} covers {offsets[0]:.4g} to {offsets[-1]:.4g} Hz, "
                               f"not {grid.min():.4g} to {grid.max():.4g} Hz")
    grid = np.clip(grid, offsets[0], offsets[-1])
    linear = np.interp(grid, offsets, psd)
    if np.all(psd > 0):
        return np.exp(np.interp(np.log(grid), np.log(offsets), np.log(psd)))
    return linear


@dataclass(frozen=True)
class Source:
    """A noise spectrum and where it enters the loop (kind):

    oscillator  free-running output phase (rad^2/Hz), shaped by 1 / (1 + G)
    current     current into the pump node (A^2/Hz), to VCTRL through the
                filter's transimpedance Z, then KVCO / f within the loop
    control     voltage at VCTRL (V^2/Hz), KVCO / f within the loop
    input       phase at the PFD in reference radians (rad^2/Hz), shaped by
                N G / (1 + G)
    """
    name: str
    kind: str
    offsets: np.ndarray
    psd: np.ndarray

    def __post_init__(self):
        if self.kind not in KINDS:
            raise MeasurementError(f"source {self.name} has kind {self.kind!r}, not one of {', '.join(KINDS)}")
        table(self.name, self.offsets, self.psd)

    def scaled(self, factor):
        return Source(self.name, self.kind, self.offsets, self.psd * _real("scale", factor, positive=False))


def flat(name, kind, level, low=1e3, high=1e9):
    """A white source from low to high."""
    level = _real(f"{name} level", level, positive=False)
    return Source(name, kind, np.array([low, high]), np.array([level, level]))


# ---------------------------------------------------------------- loop

@dataclass(frozen=True)
class Loop:
    """The loop at one lock point: loaded filter, pump current (A), KVCO (Hz/V),
    divider ratio N, output frequency (Hz) and loop delay (s)."""
    filter: loopmath.Filter
    icp: float
    kvco: float
    divider: float
    frequency: float
    delay: float = loopmath.SAMPLING_DELAY

    def gain(self, offsets):
        return loopmath.open_loop(offsets, self.filter, self.icp, self.kvco, self.divider, self.delay)


def shaping(kind, offsets, loop):
    """|H(f)|^2 from a source of this kind to the output phase in closed loop."""
    offsets = np.asarray(offsets, dtype=float)
    try:
        gain = loop.gain(offsets)
    except loopmath.LoopError as error:
        raise MeasurementError(f"loop transfer: {error}") from error
    error = 1 / (1 + gain)
    if kind == "oscillator":
        response = error
    elif kind == "control":
        response = loop.kvco / offsets * error
    elif kind == "current":
        response = loopmath.transimpedance(offsets, loop.filter) * loop.kvco / offsets * error
    elif kind == "input":
        response = loop.divider * gain * error
    else:
        raise MeasurementError(f"no transfer of kind {kind!r}")
    return np.abs(response) ** 2


# ---------------------------------------------------------------- integration

def grid(low=LOW_HZ, high=HIGH_HZ, per_decade=40):
    low = _real("low", low)
    high = _real("high", high)
    if high <= low:
        raise MeasurementError(f"integration limits {low:g} and {high:g} Hz are not in rising order")
    count = max(2, int(math.ceil(per_decade * math.log10(high / low))) + 1)
    return np.logspace(math.log10(low), math.log10(high), count)


def integrate(offsets, spectrum, low=LOW_HZ, high=HIGH_HZ):
    """Integral of a spectrum from low to high (trapezoid of S f over ln f on a
    fine log grid and the table's own points). The spectrum is read log-log
    between its points and must cover the span."""
    low = _real("low", low)
    high = _real("high", high)
    if high <= low:
        raise MeasurementError(f"integration limits {low:g} and {high:g} Hz are not in rising order")
    offsets, spectrum = table("spectrum", offsets, spectrum)
    inside = offsets[(offsets > low) & (offsets < high)]
    points = np.union1d(grid(low, high, FINE), inside)
    values = resample("spectrum", offsets, spectrum, points)
    return float(np.trapezoid(values * points, np.log(points)))


def rms_jitter(offsets, spectrum, frequency, low=LOW_HZ, high=HIGH_HZ):
    """rms jitter (s) of an output at frequency (Hz) with phase spectrum S_phi."""
    frequency = _real("output frequency", frequency)
    return math.sqrt(integrate(offsets, spectrum, low, high)) / (2 * math.pi * frequency)


# ---------------------------------------------------------------- budget

@dataclass
class Budget:
    """Closed-loop S_phi of each source and their sum on offsets, the rms
    jitter (s) over low to high, and each source's variance and share (%)."""
    offsets: np.ndarray
    spectra: dict
    total: np.ndarray
    jitter: float
    variances: dict = field(default_factory=dict)
    shares: dict = field(default_factory=dict)


def budget(sources, loop, offsets=None, low=LOW_HZ, high=HIGH_HZ):
    """Every source shaped by the loop, summed and integrated."""
    if offsets is None:
        offsets = grid(low, high)
    offsets, _ = table("budget grid", offsets, np.zeros(np.size(offsets)))
    sources = list(sources)
    if not sources:
        raise MeasurementError("the budget has no source")
    names = [source.name for source in sources]
    if len(set(names)) != len(names):
        raise MeasurementError(f"source names repeat: {names}")
    spectra, variances = {}, {}
    for source in sources:
        spectrum = resample(source.name, source.offsets, source.psd, offsets) * shaping(source.kind, offsets, loop)
        spectra[source.name] = spectrum
        variances[source.name] = integrate(offsets, spectrum, low, high)
    total = np.sum(list(spectra.values()), axis=0)
    variance = sum(variances.values())
    if not variance > 0:
        raise MeasurementError("the sources add up to no phase noise")
    shares = {name: 100 * value / variance for name, value in variances.items()}
    return Budget(offsets, spectra, total, math.sqrt(variance) / (2 * math.pi * loop.frequency), variances, shares)


def worst(budgets):
    """The key and budget of the largest jitter in a dict of budgets."""
    if not budgets:
        raise MeasurementError("no budget to pick the worst of")
    key = max(budgets, key=lambda name: budgets[name].jitter)
    return key, budgets[key]


# ---------------------------------------------------------------- sources

def reference_floor(dbc):
    """S_phi (rad^2/Hz) of a reference with L = dbc dBc/Hz."""
    level = _real("reference floor", -dbc)
    return 2 * 10 ** (-level / 10)


def sampled_white(sigma, fref):
    """S_phi in reference radians of a white timing error of sigma (s) on each
    REF cycle, single-sided over 0 to fref / 2."""
    sigma = _real("timing sigma", sigma, positive=False)
    fref = _real("fref", fref)
    return (2 * math.pi * fref) ** 2 * 2 * sigma ** 2 / fref


def edge_jitter(current_psd, current, duration):
    """rms time error (s) of an edge whose driver carries current (A) with white
    noise current_psd (A^2/Hz) for duration (s) before the threshold: the noise
    charge sqrt(S tau / 2) over the drive current."""
    current_psd = _real("driver noise", current_psd, positive=False)
    try:
        current = abs(float(current))
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"driver current {current!r} is not a number") from error
    if not math.isfinite(current) or current == 0:
        raise MeasurementError("the edge's driver carries no current")
    duration = _real("edge duration", duration)
    return math.sqrt(current_psd * duration / 2) / current


def pump_average(off, up, both, up_share, both_share):
    """Time average of the pump's output noise (A^2/Hz) over a REF cycle in lock:
    both switches on for both_share of it (the reset pulse), UP alone for
    up_share (the bleed's offset) and off for the rest."""
    up_share = _real("UP-alone share", up_share, positive=False)
    both_share = _real("reset share", both_share, positive=False)
    if up_share + both_share > 1:
        raise MeasurementError(f"on-time shares {up_share:.3g} and {both_share:.3g} add to more than the cycle")
    arrays = [np.asarray(value, dtype=float) for value in (off, up, both)]
    if any(array.shape != arrays[0].shape for array in arrays):
        raise MeasurementError("the pump's noise tables differ in length")
    for name, array in zip(("off", "up", "both"), arrays):
        if not np.all(np.isfinite(array)) or np.any(array < 0):
            raise MeasurementError(f"the pump's noise in state {name} is not finite and positive")
    return (1 - up_share - both_share) * arrays[0] + up_share * arrays[1] + both_share * arrays[2]


def mash_input(ratios, mean, fref, segment=1 << 14):
    """Phase at the PFD (reference radians) of the modulator's own sequence: the
    FB edge error is the running sum of (N_k - N) VCO periods, 2 pi (N_k - N) / N
    of a REF cycle each. Welch PSD with a Hann window; above fref / 2 the
    sampled spectrum is mirrored to fref. Returns a Source of kind input."""
    ratios = np.asarray(ratios, dtype=float)
    mean = _real("mean ratio", mean)
    fref = _real("fref", fref)
    if ratios.ndim != 1 or ratios.size < 4 * segment or not np.all(np.isfinite(ratios)):
        raise MeasurementError(f"the modulator sequence needs {4 * segment} finite ratios or more")
    if abs(ratios.mean() - mean) > 1e-3:
        raise MeasurementError(f"the sequence's mean ratio {ratios.mean():.6f} is not {mean:.6f}")
    phase = 2 * np.pi * np.cumsum(ratios - mean) / mean
    frequency, psd = welch(phase, fs=fref, window="hann", nperseg=segment, detrend="linear")
    frequency, psd = frequency[1:], psd[1:]
    mirrored = fref - frequency[::-1][1:]
    return Source("mash", "input", np.concatenate((frequency, mirrored)), np.concatenate((psd, psd[::-1][1:])))


def dbc(s_phi):
    """L in dBc/Hz from S_phi, with a floor so that a zero prints."""
    return 10 * np.log10(np.maximum(np.asarray(s_phi, dtype=float) / 2, 1e-30))


def oscillator_sources(oscillator, offsets, frequency=None):
    """Sources of kind oscillator, vco_<group>, from a phase_noise result (its
    frequency and its sources at offsets). For another output frequency every
    spectrum is scaled by (frequency / its frequency)^2, as for the same
    jitter a cycle."""
    measured = _real("oscillator frequency", getattr(oscillator, "frequency", None))
    scale = 1.0 if frequency is None else (_real("output frequency", frequency) / measured) ** 2
    groups = getattr(oscillator, "sources", None)
    if not groups:
        raise MeasurementError("the oscillator's phase noise has no sources")
    return [Source(f"vco_{name}", "oscillator", offsets, np.asarray(psd, dtype=float) * scale)
            for name, psd in sorted(groups.items())]


# ---------------------------------------------------------------- edges

def rise_time(time, wave, supply, after=0.0):
    """Mean time (s) of the rising edges of a waveform from 10 % to 50 % of the
    supply, for the edges that reach 50 % after the given time."""
    supply = _real("supply", supply)
    start = measure.crossings(time, wave, 0.1 * supply, "rising")
    middle = measure.crossings(time, wave, 0.5 * supply, "rising")
    durations = []
    for edge in middle[middle > after]:
        before = start[start < edge]
        if before.size:
            durations.append(edge - before[-1])
    if not durations:
        raise MeasurementError(f"no rising edge from 10 to 50 % of {supply:g} V after {after:g} s")
    return float(np.mean(durations))


def inverter_driver(netlist, cell, output):
    """The inverter that drives output in a subcircuit of a netlist's text, as
    lines of a subcircuit driver_<cell> with ports gate, output, supply and
    ground. Anything else on the output raises. Returns (gate, lines)."""
    _, body = subcircuit(netlist, cell)
    found = [words for words in body if words[0][:1].upper() in "XM" and len(words) > 5 and words[1] == output]
    kinds = {words[5]: words for words in found}
    if len(found) != 2 or set(kinds) != {"sg13_lv_nmos", "sg13_lv_pmos"} or found[0][2] != found[1][2]:
        raise MeasurementError(f"{output} of {cell} is not driven by one inverter ({len(found)} devices)")
    gate, supply, ground = found[0][2], kinds["sg13_lv_pmos"][3], kinds["sg13_lv_nmos"][3]
    if kinds["sg13_lv_pmos"][4] != supply or kinds["sg13_lv_nmos"][4] != ground:
        raise MeasurementError(f"the bulk of the {cell} driver is not on its source")
    return gate, [f".subckt driver_{cell} {gate} {output} {supply} {ground}",
                  *[" ".join(words) for words in found], f".ends driver_{cell}"]


def nearest_centre(points, centre):
    """For each target, the lock point whose voltage lies nearest the centre
    of the window: a dict of target to point (anything with target and vlock)."""
    chosen = {}
    for point in points:
        best = chosen.get(point.target)
        if best is None or abs(point.vlock - centre) < abs(best.vlock - centre):
            chosen[point.target] = point
    if not chosen:
        raise MeasurementError("no lock point to choose from")
    return chosen
