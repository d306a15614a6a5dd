# ============================================================================
# refspur.py  reference spur from the control ripple of a lock
# ============================================================================
"""The reference line of VCTRL in a locked run and the sideband it gives.

A sinusoidal ripple of peak A on VCTRL moves the oscillator by Kvco A (Hz peak),
so its phase swings by beta = Kvco A / fref radians peak at the reference rate.
For small beta each of the two sidebands at fref from the carrier holds J1(beta),
which is beta / 2 of the carrier, so the spur is 20 log10(Kvco A / (2 fref)) dBc.
"""
import math
from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError

SAMPLES  = 256      # points a reference period in the resampled record
AGREE    = 0.05     # largest change of the line between the last two windows, share of its size
SMALLEST = 1e-7     # V: a line below this is read as no ripple at all


@dataclass(frozen=True)
class Line:
    """The fref line of the last window (complex, V peak, phase from its first REF edge), the
    same for the window before it, and their difference as a share of the larger."""
    last: complex
    previous: complex
    change: float
    windows: int

    @property
    def amplitude(self):
        return abs(self.last)


# ---------------------------------------------------------------- input checks

def _record(time, value):
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as problem:
        raise MeasurementError(f"the record is not numeric: {problem}") from problem
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 * SAMPLES:
        raise MeasurementError(f"time and value must be one row each of the same length, at least {2 * SAMPLES}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the record holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not fall")
    return time, value


def _positive(name, value):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
        raise MeasurementError(f"{name} = {value!r} must be a positive number")
    return float(value)


# ---------------------------------------------------------------- reference line

def window_line(time, value, start, fref, periods):
    """Complex amplitude (V peak) of the fref component over whole periods from start. A straight
    line is fitted together with it, so that a slow drift does not leak into the line."""
    time, value = _record(time, value)
    period = 1 / _positive("fref", fref)
    if not (isinstance(periods, (int, np.integer)) and periods >= 1):
        raise MeasurementError(f"a window of {periods!r} periods")
    if start < time[0] or start + periods * period > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"the window {start:.4e} s + {periods} periods is outside the record")
    instants = start + np.arange(periods * SAMPLES) * period / SAMPLES
    samples = np.interp(instants, time, value)
    angle = 2 * np.pi * np.arange(samples.size) / SAMPLES
    ramp = np.linspace(-1.0, 1.0, samples.size)
    basis = np.stack([np.ones_like(ramp), ramp, np.cos(angle), np.sin(angle)], axis=1)
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return complex(solution[2] - 1j * solution[3])


def reference_line(time, value, first_edge, fref, periods, agree=AGREE):
    """The fref line in the last two whole windows of periods each that follow first_edge (a REF
    rising edge). A record whose line still changes by more than agree between them is not
    periodic yet, and raises."""
    time, value = _record(time, value)
    period = 1 / _positive("fref", fref)
    if not time[0] <= first_edge < time[-1]:
        raise MeasurementError(f"the first REF edge {first_edge:.4e} s is outside the record")
    windows = int(math.floor((time[-1] - first_edge) * (1 + 1e-9) / (periods * period)))
    if windows < 2:
        raise MeasurementError(f"the record holds {windows} whole windows of {periods} periods, fewer than 2")
    starts = [first_edge + (windows - count) * periods * period for count in (2, 1)]
    previous, last = (window_line(time, value, start, fref, periods) for start in starts)
    size = max(abs(previous), abs(last))
    if size < SMALLEST:
        raise MeasurementError(f"the reference line reads {size:.3g} V: no ripple was recorded")
    change = abs(last - previous) / size
    if change > agree:
        raise MeasurementError(f"the reference line moves by {100 * change:.1f} % between the last two windows "
                               f"({abs(previous) * 1e3:.4g} and {abs(last) * 1e3:.4g} mV): the record is not periodic")
    return Line(last, previous, float(change), windows)


def spur_dbc(kvco, amplitude, fref):
    """Sideband (dBc) of a sinusoidal VCTRL ripple of peak amplitude (V) through kvco (Hz/V)."""
    beta = _positive("kvco", kvco) * _positive("amplitude", amplitude) / _positive("fref", fref)
    return 20 * math.log10(beta / 2)


# ---------------------------------------------------------------- oscillator from two runs

class OutOfReach(MeasurementError):
    pass


@dataclass(frozen=True)
class Tuning:
    """Straight line through two settled runs of one band and the varactor load between them:
    lock voltage (V), slope (Hz/V), load C(v) = cv0 exp(cvk (v - vlock)) on VCTRL (F, 1/V)."""
    vlock: float
    kvco: float
    cv0: float
    cvk: float


def two_point_tuning(levels, frequencies, loads, target, reach=0.1):
    """Tuning from two settled runs at levels (V) with their frequencies (Hz) and loads (F). The
    lock voltage may lie at most reach (V) outside the two levels."""
    values = []
    for name, pair in (("levels", levels), ("frequencies", frequencies), ("loads", loads)):
        try:
            array = np.asarray(pair, dtype=float)
        except (TypeError, ValueError) as problem:
            raise MeasurementError(f"{name} is not numeric: {problem}") from problem
        if array.shape != (2,) or not np.all(np.isfinite(array)):
            raise MeasurementError(f"{name} must hold two finite values")
        values.append(array)
    (low, high), (f_low, f_high), (c_low, c_high) = values
    if not high > low:
        raise MeasurementError("the second level must lie above the first")
    if not (f_low > 0 and c_low > 0 and c_high > 0):
        raise MeasurementError("frequencies and loads must be positive")
    kvco = (f_high - f_low) / (high - low)
    if not kvco > 0:
        raise MeasurementError(f"the band falls from {low} to {high} V")
    vlock = low + (_positive("target", target) - f_low) / kvco
    if not low - reach <= vlock <= high + reach:
        raise OutOfReach(f"the lock voltage {vlock:.3f} V lies more than {reach} V outside {low}-{high} V")
    cvk = math.log(c_high / c_low) / (high - low)
    cv0 = c_low * math.exp(cvk * (vlock - low))
    return Tuning(float(vlock), float(kvco), float(cv0), float(cvk))
