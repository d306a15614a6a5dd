# ============================================================================
# measure.py  waveform and tuning-curve measurements for the benches
# ============================================================================
"""Measurements on simulated waveforms, edge lists and tuning curves.

Times are in seconds, frequencies in Hz, voltages in volts, currents in
amperes, power in watts and phases in degrees. Every function raises
MeasurementError on a missing, short, non-finite or inconsistent input rather
than return a zero, a default or nan.
"""
import math
import numbers
from dataclasses import dataclass

import numpy as np

DIVIDER_BASE = 16
WORD_RANGE   = (0, 15)


class MeasurementError(ValueError):
    pass


# ---------------------------------------------------------------- input checks

def _array(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from error
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} values, fewer than {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds {np.count_nonzero(~np.isfinite(array))} values that are not finite")
    return array


def _number(name, value):
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
        raise MeasurementError(f"{name} = {value!r} is not a finite number")
    return float(value)


def _increasing(name, values, minimum=1, strict=True):
    array = _array(name, values, minimum)
    steps = np.diff(array)
    if np.any(steps < 0) or (strict and np.any(steps == 0)):
        raise MeasurementError(f"{name} must be {'strictly ' if strict else ''}increasing")
    return array


def _waveform(time, value, minimum=2):
    time = _increasing("time", time, minimum, strict=False)
    value = _array("value", value, minimum)
    if value.size != time.size:
        raise MeasurementError(f"time has {time.size} samples and value {value.size}")
    return time, value


def _direction(edge):
    if edge == "rising":
        return 1
    if edge == "falling":
        return -1
    raise MeasurementError(f"edge must be 'rising' or 'falling', not {edge!r}")


def _window(times, start, stop):
    low = -math.inf if start is None else _number("start", start)
    high = math.inf if stop is None else _number("stop", stop)
    if high <= low:
        raise MeasurementError(f"window stop {high!r} is not after start {low!r}")
    return times[(times >= low) & (times <= high)]


# ---------------------------------------------------------------- crossings

def crossings(time, value, level, edge="rising"):
    """Times (s) at which a sampled waveform crosses level (V), linearly
    interpolated between samples. Samples exactly at the level belong to the
    side the waveform came from, so a waveform that starts at the level gives
    no crossing until it has been on one side."""
    time, value = _waveform(time, value)
    level = _number("level", level)
    direction = _direction(edge)

    side = np.sign(value - level)
    known = np.where(side != 0, np.arange(side.size), -1)
    latest = np.maximum.accumulate(known)
    side = np.where(latest >= 0, side[np.maximum(latest, 0)], 0)

    after = np.flatnonzero((side[1:] == direction) & (side[:-1] == -direction)) + 1
    before = after - 1
    fraction = (level - value[before]) / (value[after] - value[before])
    return time[before] + fraction * (time[after] - time[before])


def period(time, value, level, start=None, stop=None, edge="rising"):
    """Mean period (s) between the first and last crossings inside [start, stop]."""
    edges = _window(crossings(time, value, level, edge), start, stop)
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} {edge} crossings of {level} in the window, at least 2 are needed")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def frequency(time, value, level, start=None, stop=None, edge="rising"):
    """Mean frequency (Hz) from the crossings inside [start, stop]."""
    return 1.0 / period(time, value, level, start, stop, edge)


def phase_deg(time, signal, reference, level, start=None, stop=None):
    """Phase (degrees, 0 to 360) of signal after reference on a shared time axis.
    Every rising crossing of the signal inside the reference cycles that open
    in [start, stop] gives its delay after the opening edge of its cycle as a
    share of that cycle, and the result is their circular mean. The signal must
    have as many rising crossings as there are cycles, within one."""
    reference_edges = crossings(time, reference, level)
    signal_edges = crossings(time, signal, level)
    opening = _window(reference_edges[:-1], start, stop)
    if opening.size == 0:
        raise MeasurementError("no complete reference cycle opens in the window")
    end = reference_edges[np.searchsorted(reference_edges, opening[-1], side="right")]

    edges = signal_edges[(signal_edges >= opening[0]) & (signal_edges < end)]
    if edges.size == 0 or abs(edges.size - opening.size) > 1:
        raise MeasurementError(f"signal has {edges.size} rising crossings over {opening.size} reference cycles")
    cycle = np.searchsorted(reference_edges, edges, side="right") - 1
    begin, close = reference_edges[cycle], reference_edges[cycle + 1]

    angle = 2 * np.pi * (edges - begin) / (close - begin)
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float(np.degrees(mean) % 360.0)


# ---------------------------------------------------------------- divider counts

def counts_between(fast_edges, slow_edges):
    """Number of fast edges in each interval (slow[k], slow[k+1]] of the slow edges."""
    fast = _increasing("fast edges", fast_edges, 1)
    slow = _increasing("slow edges", slow_edges, 2)
    if fast[0] >= slow[0] or fast[-1] < slow[-1]:
        raise MeasurementError("fast edges do not span the slow edges, so the first or last count is cut short")
    return np.diff(np.searchsorted(fast, slow, side="right"))


def divider_counts(time, fast, slow, level, start=None, stop=None):
    """Rising edges of fast between successive rising edges of slow that fall
    inside [start, stop], as integers (the divider ratio of each slow cycle)."""
    slow_edges = _window(crossings(time, slow, level), start, stop)
    return counts_between(crossings(time, fast, level), slow_edges)


# ---------------------------------------------------------------- tuning curves

def _curves(vctrl, curves):
    vctrl = _increasing("vctrl", vctrl, 3)
    try:
        curves = np.asarray(curves, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"tuning curves are not numeric: {error}") from error
    if curves.ndim != 2 or curves.shape[1] != vctrl.size or curves.shape[0] < 2:
        raise MeasurementError(f"tuning curves of shape {curves.shape} do not match {vctrl.size} vctrl steps "
                               "and at least 2 bands")
    if not np.all(np.isfinite(curves)) or np.any(curves <= 0):
        raise MeasurementError("tuning curves hold frequencies that are not finite and positive")
    return vctrl, curves


def _limits_in_window(vctrl, curve, low, high):
    inside = (vctrl > low) & (vctrl < high)
    values = np.concatenate((np.interp([low, high], vctrl, curve), curve[inside]))
    return values.min(), values.max()


def _band_limits(vctrl, curves, low, high):
    low = _number("window low", low)
    high = _number("window high", high)
    if not vctrl[0] <= low < high <= vctrl[-1]:
        raise MeasurementError(f"window {low}-{high} V is not inside the sweep {vctrl[0]}-{vctrl[-1]} V")
    return np.array([_limits_in_window(vctrl, curve, low, high) for curve in curves])


def band_range(vctrl, curves, low, high):
    """Lowest and highest frequency (Hz) that any band reaches for vctrl in
    [low, high] V. curves holds one row of frequencies for each band code,
    sampled at the vctrl steps."""
    vctrl, curves = _curves(vctrl, curves)
    limits = _band_limits(vctrl, curves, low, high)
    return float(limits[:, 0].min()), float(limits[:, 1].max())


def band_overlap_pct(vctrl, curves, low, high):
    """Overlap of each pair of adjacent band codes over the window, in percent of
    the step between their centres (the midpoints of their frequency ranges).
    One value for each pair (k, k+1); a gap gives a negative value."""
    vctrl, curves = _curves(vctrl, curves)
    limits = _band_limits(vctrl, curves, low, high)
    lower, upper = limits[:-1], limits[1:]
    overlap = np.minimum(lower[:, 1], upper[:, 1]) - np.maximum(lower[:, 0], upper[:, 0])
    step = np.abs(limits[1:].mean(axis=1) - limits[:-1].mean(axis=1))
    if np.any(step == 0):
        raise MeasurementError("two adjacent bands share a centre, so their step is zero")
    return 100.0 * overlap / step


def kvco(vctrl, curve, at, points=7, order=2):
    """Tuning slope (Hz/V) of one band at vctrl = at (V), from a polynomial of the
    given order fitted to the nearest points samples."""
    vctrl = _increasing("vctrl", vctrl, 3)
    curve = _array("curve", curve, 3)
    at = _number("at", at)
    if curve.size != vctrl.size:
        raise MeasurementError(f"curve has {curve.size} values for {vctrl.size} vctrl steps")
    if not vctrl[0] <= at <= vctrl[-1]:
        raise MeasurementError(f"vctrl {at} V is outside the sweep {vctrl[0]}-{vctrl[-1]} V")
    if not isinstance(points, numbers.Integral) or not isinstance(order, numbers.Integral) \
            or order < 1 or points < order + 2:
        raise MeasurementError(f"a fit of order {order} needs integer points above {order + 1}, not {points!r}")
    if points > vctrl.size:
        raise MeasurementError(f"the sweep has {vctrl.size} steps, fewer than the {points} points of the fit")

    nearest = np.sort(np.argsort(np.abs(vctrl - at), kind="stable")[:points])
    offset = vctrl[nearest] - at
    scale = np.ptp(offset)
    coefficients = np.polynomial.polynomial.polyfit(offset / scale, curve[nearest], order)
    return float(coefficients[1] / scale)


def lock_voltage(vctrl, curve, target):
    """Vctrl (V) at which one band's curve reaches target (Hz), linearly
    interpolated. The curve must cross the target exactly once."""
    vctrl = _increasing("vctrl", vctrl, 2)
    curve = _array("curve", curve, 2)
    target = _number("target", target)
    if curve.size != vctrl.size:
        raise MeasurementError(f"curve has {curve.size} values for {vctrl.size} vctrl steps")

    difference = curve - target
    exact = np.flatnonzero(difference == 0)
    change = np.flatnonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)
    if exact.size + change.size == 0:
        raise MeasurementError(f"the band spans {curve.min():.6e}-{curve.max():.6e} Hz and never reaches {target:.6e} Hz")
    if exact.size + change.size > 1:
        raise MeasurementError(f"the band reaches {target:.6e} Hz more than once")
    if exact.size:
        return float(vctrl[exact[0]])
    index = change[0]
    fraction = -difference[index] / (difference[index + 1] - difference[index])
    return float(vctrl[index] + fraction * (vctrl[index + 1] - vctrl[index]))


def kvco_at_frequency(vctrl, curve, target, points=7, order=2):
    """Lock voltage (V) of one band for target (Hz) and the tuning slope (Hz/V) there."""
    voltage = lock_voltage(vctrl, curve, target)
    return voltage, kvco(vctrl, curve, voltage, points, order)


def kvco_spread_pct(values):
    """Spread of a set of tuning slopes: half their range in percent of its
    centre, so 100 and 130 MHz/V give 13.0 (that is, +-13 %)."""
    values = _array("kvco values", values, 2)
    if not (np.all(values > 0) or np.all(values < 0)):
        raise MeasurementError("tuning slopes change sign or reach zero")
    values = np.abs(values)
    return float(100.0 * (values.max() - values.min()) / (values.max() + values.min()))


# ---------------------------------------------------------------- ten-cycle check

KINK_WINDOW = 1e-9       # each of the two VCTRL windows on either side of a pump pulse
KINK_LEAD   = 50e-12     # before the earlier edge of a REF and FB pair
KINK_LAG    = 0.8e-9     # after the later edge, past the detector's reset pulse


@dataclass(frozen=True)
class TenCycles:
    """Per-cycle results of the ten-cycle check. Cycle n runs from FB edge n to
    FB edge n+1. counts and expected are VCO cycles; errors (s) are FB - REF at
    the opening edge minus the lock offset; kinks (V/s) are the change of the
    VCTRL slope across the pump pulse of that edge."""
    counts: np.ndarray
    expected: np.ndarray
    count_ok: np.ndarray
    errors: np.ndarray
    kinks: np.ndarray
    sign_ok: np.ndarray
    passed: np.ndarray
    cycles_ok: int


def pair_edges(ref_edges, fb_edges):
    """Index of the REF edge nearest to each FB edge. Every FB edge must have a
    REF edge within half a reference period, and successive FB edges must pair
    with successive REF edges."""
    ref = _increasing("REF edges", ref_edges, 2)
    fb = _increasing("FB edges", fb_edges, 2)
    reference_period = float(np.median(np.diff(ref)))

    right = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    left = right - 1
    nearest = np.where(np.abs(fb - ref[left]) <= np.abs(ref[right] - fb), left, right)
    distance = np.abs(fb - ref[nearest])
    if np.any(distance >= reference_period / 2):
        bad = int(np.argmax(distance >= reference_period / 2))
        raise MeasurementError(f"FB edge at {fb[bad]:.6e} s has no REF edge within half a period")
    if np.any(np.diff(nearest) != 1):
        bad = int(np.flatnonzero(np.diff(nearest) != 1)[0]) + 1
        raise MeasurementError(f"FB edge at {fb[bad]:.6e} s does not pair with the REF edge after its predecessor's")
    return nearest


def _window_mean(time, value, start, stop):
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the waveform {time[0]:.6e}-{time[-1]:.6e} s does not cover {start:.6e}-{stop:.6e} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate((np.interp([start], time, value), value[inside], np.interp([stop], time, value)))
    return float(np.trapezoid(samples, points) / (stop - start))


def slope_kinks(time, value, first, last, window=KINK_WINDOW, lead=KINK_LEAD, lag=KINK_LAG):
    """Change (V/s) of a waveform's slope across each interval [first, last].

    Three windows end lead before first and two start lag after last. The slope
    between the means of two neighbouring windows is taken at their common edge,
    and the slope before the interval is carried across it at the rate at which
    it was changing, so the decay of an earlier pulse does not count. Window
    means cancel the oscillator's ripple on VCTRL."""
    time, value = _waveform(time, value, 4)
    first = _array("interval starts", first, 1)
    last = _array("interval ends", last, 1)
    if first.size != last.size or np.any(last < first):
        raise MeasurementError("every interval needs a start and an end no earlier than it")
    kinks = []
    for begin, end in zip(first, last):
        early = [_window_mean(time, value, begin - lead - (3 - k) * window, begin - lead - (2 - k) * window)
                 for k in range(3)]
        late = [_window_mean(time, value, end + lag + k * window, end + lag + (k + 1) * window) for k in range(2)]
        before = (early[2] - early[1]) / window
        rate = (early[2] - 2 * early[1] + early[0]) / window ** 2
        after = (late[1] - late[0]) / window
        reach = (end + lag + window) - (begin - lead - window)
        kinks.append(after - (before + rate * reach))
    return np.array(kinks)


def ten_cycle_check(ref_edges, fb_edges, words, vco_edges, vctrl_time, vctrl, lock_offset, floor,
                    window=KINK_WINDOW):
    """Divider count and correction sign of each cycle between successive FB edges.

    ref_edges, fb_edges, vco_edges: rising-edge times (s).
    words: P[3:0] sampled at each FB rising edge, one a FB edge.
    vctrl_time, vctrl: the control voltage (V) at the oscillator's own pin,
        sampled densely over the whole record.
    lock_offset: mean FB - REF time (s) in lock.
    floor: least size (V/s) of a slope change that counts, set above the
        pin's own noise (kink_floor); it must be positive.
    window: length (s) of the VCTRL windows, best a whole number of VCO periods, so
        the oscillator's ripple cancels.

    A cycle passes (a) when its count of VCO cycles equals 16 plus the word that
    stood at the FB edge that opened it, and (b) when the change of the VCTRL
    slope across the pump pulse of that edge (slope_kinks) is larger than floor
    and has the sign of the phase error. The error is positive when REF leads FB
    by more than the lock offset, which must drive the voltage up. A zero error
    fails (b). Note that the pulse also carries the lock pulse's charge, so an
    error of the opposite sign and smaller than the lock offset reads wrong and
    fails: the steps of the run keep every error well beyond it.
    """
    ref = _increasing("REF edges", ref_edges, 2)
    fb = _increasing("FB edges", fb_edges, 2)
    vco = _increasing("VCO edges", vco_edges, 2)
    sample_time, sample = _waveform(vctrl_time, vctrl, 4)
    offset = _number("lock offset", lock_offset)
    floor = _number("floor", floor)
    if floor <= 0:
        raise MeasurementError(f"floor {floor} must be positive")

    word = _array("words", words, 1)
    if word.size != fb.size:
        raise MeasurementError(f"{word.size} words for {fb.size} FB edges")
    if np.any(word != np.round(word)) or np.any(word < WORD_RANGE[0]) or np.any(word > WORD_RANGE[1]):
        raise MeasurementError(f"words must be integers from {WORD_RANGE[0]} to {WORD_RANGE[1]}")

    # counts
    counts = counts_between(vco, fb)
    expected = DIVIDER_BASE + word[:-1].astype(int)
    count_ok = counts == expected

    # phase errors from the lock point
    partner = ref[pair_edges(ref, fb)][:-1]
    opening = fb[:-1]
    errors = (opening - partner) - offset

    # VCTRL slope across each pump pulse, with no other edge inside its windows
    first = np.minimum(opening, partner)
    last = np.maximum(opening, partner)
    edges = np.sort(np.concatenate((ref, fb)))
    window = _number("window", window)
    if window <= 0:
        raise MeasurementError(f"window {window} must be positive")
    span_low = np.searchsorted(edges, first - KINK_LEAD - 3 * window, side="left")
    span_high = np.searchsorted(edges, last + KINK_LAG + 2 * window, side="right")
    if np.any(span_high - span_low != 2):
        bad = int(np.flatnonzero(span_high - span_low != 2)[0])
        raise MeasurementError(f"the VCTRL windows around the FB edge at {opening[bad]:.6e} s enclose "
                               f"{span_high[bad] - span_low[bad]} edges, not the one REF and FB pair")
    kinks = slope_kinks(sample_time, sample, first, last, window)
    sign_ok = (np.sign(kinks) == np.sign(errors)) & (errors != 0) & (np.abs(kinks) > floor)

    passed = count_ok & sign_ok
    return TenCycles(counts=counts, expected=expected, count_ok=count_ok, errors=errors, kinks=kinks,
                     sign_ok=sign_ok, passed=passed, cycles_ok=int(np.count_nonzero(passed)))


def kink_floor(time, value, instants, margin=4.0, window=KINK_WINDOW):
    """Noise floor (V/s) for the slope changes: margin times the largest slope
    change of the waveform at instants where no pump pulse acts."""
    instants = _array("quiet instants", instants, 2)
    margin = _number("margin", margin)
    if margin < 1:
        raise MeasurementError(f"margin {margin} must be at least 1")
    return float(margin * np.max(np.abs(slope_kinks(time, value, instants, instants, window))))


@dataclass(frozen=True)
class Corrections:
    """Movement of the error in each cycle of the ten-cycle check. errors (s) are the
    errors at the opening FB edges less the modulator's quantisation phase accumulated
    since the first; change is the movement of FB over the cycle against an unstepped
    reference, predicted the change that the predicted VCO frequency gives; periods (s) are the VCO's mean period in each
    cycle; start_offset (Hz) is the VCO's start less N times the reference frequency."""
    errors: np.ndarray
    change: np.ndarray
    predicted: np.ndarray
    periods: np.ndarray
    start_offset: float
    start_ok: bool
    agree: np.ndarray
    ok: np.ndarray


def fb_movement(fb_edges, counts, ratio, reference_period):
    """Movement (s) of FB against a steady reference over each cycle, less the modulator's
    quantisation: N mean VCO periods of the cycle less one reference period."""
    fb = _increasing("FB edges", fb_edges, 2)
    count = _array("counts", counts, 1)
    if count.size != fb.size - 1 or np.any(count < 1):
        raise MeasurementError(f"{count.size} counts for {fb.size} FB edges")
    return _number("ratio", ratio) * np.diff(fb) / count - _number("reference period", reference_period)


def change_error_pct(model, transistors):
    """Worst distance in percent of the model's FB movement in each cycle from the transistor
    run's, taken against the transistor run's movement in that cycle."""
    model = _array("model changes", model, 1)
    transistors = _array("transistor changes", transistors, 1)
    if model.size != transistors.size:
        raise MeasurementError(f"{model.size} model changes for {transistors.size} transistor changes")
    if np.any(transistors == 0):
        raise MeasurementError("a transistor change of zero gives no scale")
    return float(np.max(100.0 * np.abs(model - transistors) / np.abs(transistors)))


CORRECTION_SHARE = 0.5
CORRECTION_FLOOR = 5e-12
CHANGE_RESOLUTION = 0.5e-12
START_TOLERANCE = 1e6


def correction_check(ref_edges, fb_edges, counts, vco_edges, ratio, lock_offset, predicted_frequency,
                     start_frequency, share=CORRECTION_SHARE, floor=CORRECTION_FLOOR,
                     resolution=CHANGE_RESOLUTION, start_tolerance=START_TOLERANCE):
    """Whether the loop's error moves by what the VCO frequency predicts.

    counts: VCO cycles in each FB cycle (one fewer than FB edges).
    ratio: the mean divider ratio N.
    predicted_frequency (Hz): the VCO frequency expected in each cycle, N times the
        reference frequency plus the measured gain times VCTRL less its lock value.
    start_frequency (Hz): the VCO over the last FB cycle before the first step.

    The error at FB edge n less the lock offset still holds the modulator's quantisation
    phase, the sum over the cycles before it of (count - N) VCO periods. Less that sum, FB
    moves over cycle n by N periods less one reference period (the median REF period, so a
    step of the reference does not count). A cycle is ok when
    the VCO started within start_tolerance of N times the reference frequency, and this
    change has the sign of the predicted change, is at least resolution (s) in size and
    lies within share of the predicted change plus floor (s). The floor covers the
    varactor gates' own settling after a fast step of VCTRL, which the prediction
    leaves out.
    """
    ref = _increasing("REF edges", ref_edges, 3)
    fb = _increasing("FB edges", fb_edges, 3)
    vco = _increasing("VCO edges", vco_edges, 2)
    count = _array("counts", counts, 2)
    ratio = _number("ratio", ratio)
    offset = _number("lock offset", lock_offset)
    frequency = _array("predicted frequency", predicted_frequency, 2)
    start = _number("start frequency", start_frequency)
    share = _number("share", share)
    floor = _number("floor", floor)
    resolution = _number("resolution", resolution)
    start_tolerance = _number("start tolerance", start_tolerance)
    if count.size != fb.size - 1 or frequency.size != count.size:
        raise MeasurementError(f"{count.size} counts and {frequency.size} frequencies for {fb.size} FB edges")
    if np.any(count != np.round(count)) or np.any(count < 1) or ratio <= 0 or np.any(frequency <= 0) or start <= 0:
        raise MeasurementError("counts, the ratio and the frequencies must be positive, counts whole")
    if not 0 < share < 1 or floor < 0 or resolution < 0 or start_tolerance <= 0:
        raise MeasurementError(f"share {share} must lie between 0 and 1, floor {floor}, resolution {resolution} "
                               f"and start tolerance {start_tolerance} must not be negative")
    if vco[0] >= fb[0] or vco[-1] < fb[-1]:
        raise MeasurementError("VCO edges do not span the FB edges")

    reference_period = float(np.median(np.diff(ref)))
    partner = ref[pair_edges(ref, fb)]
    inside = np.diff(np.searchsorted(vco, fb, side="right"))
    if np.any(inside != count):
        raise MeasurementError("the counts do not match the VCO edges between FB edges")
    periods = np.diff(fb) / count
    quantisation = np.concatenate(([0.0], np.cumsum((count - ratio) * periods)))
    errors = (fb - partner) - offset - quantisation
    change = fb_movement(fb, count, ratio, reference_period)
    predicted = ratio / frequency - reference_period

    start_offset = start - ratio / reference_period
    start_ok = bool(abs(start_offset) <= start_tolerance)
    agree = ((np.sign(change) == np.sign(predicted)) & (np.abs(change) >= resolution)
             & (np.abs(change - predicted) <= share * np.abs(predicted) + floor))
    return Corrections(errors=errors[:-1], change=change, predicted=predicted, periods=periods,
                       start_offset=float(start_offset), start_ok=start_ok, agree=agree, ok=agree & start_ok)


# ---------------------------------------------------------------- settling

def settle_time(time, error, band=50e-12, start=None, average=1, tail=0.25):
    """Time (s) from start after which the timing error stays within band (s) of
    its final value, the mean of the last tail share of the run.

    average: length in samples of a trailing moving mean applied first, to
        remove the modulator's cycle-to-cycle pattern when it is wanted.
    The crossing of the band is interpolated between the last sample outside and
    the first inside. It raises when the error ends outside the band, never
    leaves it, or settles inside the final tail, where too little of the run is
    left to call it settled.
    """
    time, error = _waveform(time, error, 4)
    band = _number("band", band)
    tail = _number("tail", tail)
    if band <= 0 or not 0 < tail < 1:
        raise MeasurementError(f"band {band} must be positive and tail {tail} between 0 and 1")
    if not isinstance(average, numbers.Integral) or isinstance(average, bool) or average < 1:
        raise MeasurementError(f"average must be a positive integer, not {average!r}")
    origin = time[0] if start is None else _number("start", start)
    keep = time >= origin
    time, error = time[keep], error[keep]

    if average > 1:
        if error.size < 4 * average:
            raise MeasurementError(f"{error.size} samples are too few for a moving mean of {average}")
        error = np.convolve(error, np.ones(average) / average, mode="valid")
        time = time[average - 1:]
    tail_count = max(2, int(round(tail * error.size)))
    if error.size < 2 * tail_count:
        raise MeasurementError(f"{error.size} samples after start are too few to judge settling")

    final = error[-tail_count:].mean()
    deviation = np.abs(error - final)
    outside = np.flatnonzero(deviation > band)
    if outside.size == 0:
        raise MeasurementError("the error never leaves the band, so there is no settling to time")
    last = int(outside[-1])
    if last == error.size - 1:
        raise MeasurementError(f"the error ends {deviation[-1]:.3e} s from its final value, outside the band")
    fraction = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    if settled >= time[-tail_count]:
        raise MeasurementError(f"the error settles at {settled:.6e} s, inside the final {tail:.0%} of the run")
    return float(settled - origin)


def peak_deviation(time, error, tail=0.25):
    """Largest distance (s) of the timing error from its final value, the mean of the
    last tail share of the run."""
    time, error = _waveform(time, error, 4)
    tail = _number("tail", tail)
    if not 0 < tail < 1:
        raise MeasurementError(f"tail {tail} must lie between 0 and 1")
    final = error[-max(2, int(round(tail * error.size))):].mean()
    return float(np.max(np.abs(error - final)))


def model_error_pct(model, transistors):
    """Worst distance in percent of a model's figures from the transistor runs' figures,
    taken pair by pair (one pair for each start of a phase step)."""
    model = _array("model figures", model, 1)
    transistors = _array("transistor figures", transistors, 1)
    if model.size != transistors.size:
        raise MeasurementError(f"{model.size} model figures for {transistors.size} transistor figures")
    if np.any(transistors <= 0) or np.any(model <= 0):
        raise MeasurementError("settling times and peaks must be positive")
    return float(np.max(100.0 * np.abs(model - transistors) / transistors))


# ---------------------------------------------------------------- power

def mean_power(time, current, voltage, start=None, stop=None):
    """Mean supply power (W) over [start, stop]. current (A) is drawn from the
    supply and positive, so pass minus the current of an ngspice voltage source.
    voltage (V) is a sampled waveform or one number. A mean that is not
    positive means a sign slip and raises."""
    time, current = _waveform(time, current)
    if isinstance(voltage, numbers.Real):
        voltage = np.full(time.size, _number("voltage", voltage))
    else:
        voltage = _array("voltage", voltage, 2)
        if voltage.size != time.size:
            raise MeasurementError(f"voltage has {voltage.size} samples for {time.size} times")

    low = time[0] if start is None else _number("start", start)
    high = time[-1] if stop is None else _number("stop", stop)
    if not time[0] <= low < high <= time[-1]:
        raise MeasurementError(f"window {low}-{high} s is not inside the record {time[0]}-{time[-1]} s")
    inside = (time > low) & (time < high)
    product = current * voltage
    points = np.concatenate(([low], time[inside], [high]))
    power = np.concatenate((np.interp([low], time, product), product[inside], np.interp([high], time, product)))
    mean = float(np.trapezoid(power, points) / (high - low))
    if not mean > 0:
        raise MeasurementError(f"mean power {mean:.4e} W is not positive: check the current's sign")
    return mean
