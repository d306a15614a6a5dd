# ============================================================================
# detector.py  charge of the PFD and pump against phase error
# ============================================================================
"""Transistor runs of the PFD, pump and pump bias on the corner's leaf netlist,
with REF and FB offset by a different phase error in each reference cycle and the
pump output held at mid window, and the figures drawn from them.

Times are in seconds, charges in coulombs and voltages in volts. A run that fails,
or a waveform that does not give a figure, raises rather than return a default.
"""
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, ngspice
from .measure import MeasurementError

# ---------------------------------------------------------------- bench settings
PERIOD     = 8e-9
EDGE       = 50e-12
SOURCE_R   = 200.0
STEP       = 5e-12
LEAD       = 1           # cycle at zero error before the sweep
CODE       = 1
# The bleed puts the lock point near +0.4 ns, so the sweep is dense there as well as about zero.
OFFSETS    = tuple(value * 1e-12 for value in (-600, -300, -150, -60, -30, -10, -4, 0, 4, 10, 30, 60, 150, 300,
                                               360, 400, 420, 440, 460, 480, 520, 600))
SHORT      = (0.0,)      # enough for the reset pulse
LINEAR     = 50e-12      # offsets at least this large set the pump's gain
DEAD_GAIN  = 0.5         # a step below this share of the gain is dead
PROBES     = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(xpfd.reset_b)", "v(xpfd.reset_d)", "i(vout)"]
# Runs take their own steps under a tight relative tolerance. Against a fixed 5 ps step this moved the
# window's edges by 2 ps, the lock point by 3 ps and the reset by 4 ps, with a tenth of the time points.
MAX_STEP   = 50e-12
RELTOL     = 1e-4


@dataclass(frozen=True)
class Sweep:
    """Figures of one run, one entry for each phase error (REF ahead of FB is positive)."""
    offsets: np.ndarray      # s
    charges: np.ndarray      # C into the output over each cycle, bleed included
    overlap: np.ndarray      # s, UP and DN both high
    margin: np.ndarray       # s, reset held after the later output has cleared
    stuck: int               # cycles that end with UP or DN still high
    cpu: float = 0.0


# ---------------------------------------------------------------- deck

def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def edges(offsets, vdd):
    """PWL points of REF and FB: a rising edge at the start of each cycle, FB later by the
    offset, and a falling edge half a period on."""
    ref, fb = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, offset in enumerate([0.0] * LEAD + list(offsets)):
        start = (index + 0.5) * PERIOD
        for points, at in ((ref, start), (fb, start + offset)):
            points += [(at - EDGE / 2, 0.0), (at + EDGE / 2, vdd),
                       (at + PERIOD / 2 - EDGE / 2, vdd), (at + PERIOD / 2 + EDGE / 2, 0.0)]
    return ref, fb


def circuit(offsets, vdd, code=CODE):
    ref, fb = edges(offsets, vdd)
    bits = [vdd * ((code >> bit) & 1) for bit in (2, 1, 0)]
    return [f"vdd vdd 0 {vdd}", f"vout out 0 {vdd / 2}",
            f"vref ref_s 0 {_pwl(ref)}", f"rref ref_s ref {SOURCE_R}",
            f"vfb fb_s 0 {_pwl(fb)}", f"rfb fb_s fb {SOURCE_R}",
            "vhold hold 0 0", f"ven en 0 {vdd}",
            *[f"vcode{2 - index} code{2 - index} 0 {level}" for index, level in enumerate(bits)],
            "xpfd ref fb hold up dn miss vdd 0 pfd",
            "xbias en ibias vdd 0 cp_bias",
            "xcp up dn en out ibias code2 code1 code0 vdd 0 cp"]


# ---------------------------------------------------------------- measurements

def analyse(table, offsets, vdd):
    """Charge, overlap, reset margin and stuck cycles of each swept cycle."""
    offsets = np.asarray(offsets, dtype=float)
    time = table["time"]
    half = vdd / 2
    ref = measure.crossings(time, table["v(ref)"], half, "rising")
    if ref.size != LEAD + offsets.size:
        raise MeasurementError(f"{ref.size} REF edges for {LEAD + offsets.size} cycles")
    ref = ref[LEAD:]
    begin, end = ref - PERIOD / 2, ref + PERIOD / 2
    if end[-1] > time[-1]:
        raise MeasurementError("the run ends inside the last cycle")

    current = table["i(vout)"]
    charges = np.array([np.trapezoid(current[(time >= low) & (time <= high)], time[(time >= low) & (time <= high)])
                        for low, high in zip(begin, end)])

    both = np.minimum(table["v(up)"], table["v(dn)"])
    overlap_start = measure.crossings(time, both, half, "rising")
    overlap_end = measure.crossings(time, both, half, "falling")
    released = measure.crossings(time, table["v(xpfd.reset_d)"], half, "rising")
    up_fall = measure.crossings(time, table["v(up)"], half, "falling")
    dn_fall = measure.crossings(time, table["v(dn)"], half, "falling")
    overlap, margin = [], []
    for low, high in zip(begin, end):
        inside = [values[(values > low) & (values < high)] for values in (overlap_start, overlap_end, released,
                                                                          up_fall, dn_fall)]
        if any(values.size != 1 for values in inside):
            raise MeasurementError(f"the cycle at {low + PERIOD / 2:.4e} s has not exactly one UP and DN "
                                   "pulse pair and one reset")
        rise, fall, release, up, dn = (float(values[0]) for values in inside)
        overlap.append(fall - rise)
        margin.append(release - max(up, dn))

    late = np.interp(end - PERIOD / 4, time, np.maximum(table["v(up)"], table["v(dn)"]))
    return Sweep(offsets, charges, np.array(overlap), np.array(margin), int(np.count_nonzero(late > 0.1 * vdd)))


def gain(offsets, charges, linear=LINEAR):
    """Pump gain (A): slope of a straight line through the cycles with large errors."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    chosen = np.abs(offsets) >= linear
    if np.count_nonzero(offsets[chosen] > 0) < 1 or np.count_nonzero(offsets[chosen] < 0) < 1:
        raise MeasurementError("the gain needs large errors of both signs")
    return float(np.polyfit(offsets[chosen], charges[chosen], 1)[0])


def monotonic(offsets, charges):
    """1 when the charge rises strictly with the error, after sorting by error."""
    order = np.argsort(offsets)
    return int(np.all(np.diff(np.asarray(charges, dtype=float)[order]) > 0))


def _sorted_sweep(offsets, charges, minimum):
    """Offsets and charges as float arrays in order of rising error."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.size < minimum or not np.all(np.isfinite(charges)):
        raise MeasurementError("offsets and charges must be finite and of one length")
    order = np.argsort(offsets)
    return offsets[order], charges[order]


def dead_zone(offsets, charges, share=DEAD_GAIN, linear=LINEAR, centre=0.0):
    """Width (s) of the steps between adjacent errors within linear of centre whose slope falls
    below share of the gain. A slope of the wrong sign counts as dead."""
    offsets, charges = _sorted_sweep(offsets, charges, 4)
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("two cycles share one error")
    slope = gain(offsets, charges, linear)
    if not slope > 0:
        raise MeasurementError(f"the pump's gain {slope:.3e} A is not positive")
    steps = np.diff(charges) / np.diff(offsets)
    near = (np.abs(offsets[:-1] - centre) < linear) & (np.abs(offsets[1:] - centre) < linear)
    if np.count_nonzero(near) < 2:
        raise MeasurementError(f"fewer than two steps lie within {linear:.3g} s of {centre:.3g} s")
    dead = near & (steps < share * slope)
    return float(np.sum(np.diff(offsets)[dead]))


def lock_point(offsets, charges):
    """Error (s) at which the net charge of a cycle, bleed included, crosses zero: where the loop
    settles. Raises unless the charge changes sign exactly once over the sweep."""
    offsets, charges = _sorted_sweep(offsets, charges, 2)
    sign = np.sign(charges)
    changes = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
    if changes.size != 1 or sign[0] >= 0:
        raise MeasurementError(f"the net charge crosses zero {changes.size} times, not once from below")
    index = int(changes[0])
    low, high = charges[index], charges[index + 1]
    return float(offsets[index] + (0 - low) * (offsets[index + 1] - offsets[index]) / (high - low))


def run(folder, offsets=OFFSETS, vdd=None, name="detector"):
    """One run over the errors in offsets, one reference cycle each."""
    vdd = ngspice.vdd() if vdd is None else vdd
    offsets = [float(offset) for offset in offsets]
    if any(abs(offset) > PERIOD / 4 for offset in offsets):
        raise ValueError("an error beyond a quarter period would overlap the next edge")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    table = _simulate(folder, offsets, vdd, name, PROBES)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = analyse(table, offsets, vdd)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return Sweep(result.offsets, result.charges, result.overlap, result.margin, result.stuck, cpu)


# ---------------------------------------------------------------- phase window
# FB ahead of REF is a negative error. Each limit is found in rounds, each of
# which splits the bracket that the one before found into finer steps.
LEAD_SPAN   = (-600e-12, 0.0)
LAG_SPAN    = (200e-12, 2400e-12)
ROUNDS      = (200e-12, 40e-12, 10e-12)
MISS_AT     = 0.6 * PERIOD      # after REF, once the window flip-flop has settled


@dataclass(frozen=True)
class Window:
    """Errors (s) at which the window flag turns on, and the CPU (s) of its runs."""
    lead: float                 # least FB lead that misses, positive
    lag: float                  # least FB lag that misses
    cpu: float = 0.0


def misses(table, offsets, vdd):
    """Window flag (0 or 1) of each swept cycle, read MISS_AT after its REF edge."""
    offsets = np.asarray(offsets, dtype=float)
    time = table["time"]
    ref = measure.crossings(time, table["v(ref)"], vdd / 2, "rising")
    if ref.size != LEAD + offsets.size:
        raise MeasurementError(f"{ref.size} REF edges for {LEAD + offsets.size} cycles")
    at = ref[LEAD:] + MISS_AT
    if at[-1] > time[-1]:
        raise MeasurementError("the run ends before the last window flag")
    level = np.interp(at, time, table["v(miss)"])
    if np.any((level > 0.1 * vdd) & (level < 0.9 * vdd)):
        raise MeasurementError("the window flag is between levels when read")
    return (level > vdd / 2).astype(int)


def step_of(offsets, flags, outward):
    """Bracket (s) of the single step of the flag along a sweep: the last error inside and the first
    that misses, going outward (+1 towards later FB, -1 towards earlier FB) from the inside."""
    order = np.argsort(offsets)[::outward]
    offsets, flags = np.asarray(offsets, dtype=float)[order], np.asarray(flags)[order]
    if offsets.size < 2 or flags[0] or not flags[-1]:
        raise MeasurementError("the sweep does not start inside the window and end outside it")
    changes = np.flatnonzero(np.diff(flags) != 0)
    if changes.size != 1:
        raise MeasurementError(f"the window flag changes {changes.size} times along the sweep")
    return float(offsets[changes[0]]), float(offsets[changes[0] + 1])


def _simulate(folder, offsets, vdd, name, probes):
    """Table of one run over the errors in offsets, one reference cycle each."""
    stop = (LEAD + len(offsets) + 0.5) * PERIOD
    data = f"{name}.dat"
    commands = [f"tran {STEP:.4g} {stop:.6g} 0 {MAX_STEP:.4g}" if line.startswith("tran") else line
                for line in ngspice.transient(probes, STEP, stop, data)]
    ngspice.run(ngspice.deck(name, circuit(offsets, vdd) + [f".option reltol={RELTOL:.4g}"], commands),
                folder, name, minutes=10)
    return ngspice.read_table(Path(folder) / data)


def _window_sweep(folder, offsets, vdd, name):
    return misses(_simulate(folder, offsets, vdd, name, ["v(ref)", "v(fb)", "v(miss)"]), offsets, vdd)


def window(folder, vdd=None, name="window"):
    """Lead and lag limits of the phase window on the transistor block, within the last round's step."""
    vdd = ngspice.vdd() if vdd is None else vdd
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    lead, lag = (LEAD_SPAN[1], LEAD_SPAN[0]), LAG_SPAN
    for index, step in enumerate(ROUNDS):
        # The first round takes both ends of each span, later ones only the points between.
        lead_points = np.arange(lead[0], lead[1] - step / 2, -step)
        lag_points = np.arange(lag[0], lag[1] + step / 2, step)
        if index:
            lead_points, lag_points = lead_points[1:-1], lag_points[1:-1]
        flags = _window_sweep(folder, list(lead_points) + list(lag_points), vdd, f"{name}_{index}")
        lead_flags, lag_flags = flags[:lead_points.size], flags[lead_points.size:]
        if index:
            lead_points, lead_flags = np.r_[lead[0], lead_points, lead[1]], np.r_[0, lead_flags, 1]
            lag_points, lag_flags = np.r_[lag[0], lag_points, lag[1]], np.r_[0, lag_flags, 1]
        lead, lag = step_of(lead_points, lead_flags, -1), step_of(lag_points, lag_flags, +1)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return Window(lead=-lead[1], lag=lag[1], cpu=cpu)


def locked_errors(ratio, lock, cycles=4096, dither=1, fref=1 / PERIOD):
    """Timing error (s) of FB at each REF edge in lock: the lock point plus the divider's phase
    excursion under the modulator's words (the bit-exact model of rtl/mash11.sv), about its mean."""
    from .model import mash_words
    if not 16 <= ratio < 32 or cycles < 16:
        raise MeasurementError(f"ratio {ratio!r} or {cycles!r} cycles out of range")
    word = round(ratio * (1 << 20))
    words = mash_words(word >> 20, word & ((1 << 20) - 1), dither, cycles + 64)[64:]
    phase = np.cumsum(16 + np.asarray(words, dtype=float)) - ratio * np.arange(1, cycles + 1)
    return lock + (phase - phase.mean()) / (ratio * fref)


def window_misses(errors, limits):
    """Cycles whose error lies outside the window, and the least margin (s) to its limits."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)) or not (limits.lead >= 0 and limits.lag > 0):
        raise MeasurementError("errors must be finite and the limits positive")
    outside = (errors >= limits.lag) | (errors <= -limits.lead)
    return int(np.count_nonzero(outside)), float(min(limits.lag - errors.max(), errors.min() + limits.lead))
