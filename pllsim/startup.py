# ============================================================================
# startup.py  oscillator start from a kick: time to full swing
# ============================================================================
"""Start-up of the RTW oscillator from a current kick on one node. Times are in
seconds and swings in volts (differential amplitude, half the peak-to-peak of
a0 - b0). A run or waveform that does not give a figure raises."""
import numpy as np

from . import ngspice, oscillator
from .measure import MeasurementError

KICK_AT  = 50e-12     # start of the kick pulse in oscillator.KICK
WINDOW   = 0.5e-9     # envelope window, nearly two cycles at 3.5 GHz
TAIL     = 2e-9       # full swing is the mean envelope over the last TAIL
SHARE    = 0.9
STEADY   = 0.05       # the envelope over TAIL may move this share of full swing
SMALLEST = 0.2        # full swing below this share of the supply is no oscillation
STOP     = 12e-9


def envelope(time, difference, window=WINDOW):
    """Window centres and half the peak-to-peak of difference in each window."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.ndim != 1 or difference.shape != time.shape or time.size < 4:
        raise MeasurementError("time and difference differ in shape or hold too few samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(difference))) or np.any(np.diff(time) < 0):
        raise MeasurementError("time must increase and both waveforms must be finite")
    edges = np.arange(time[0], time[-1] - window / 2, window)
    centres, amplitudes = [], []
    for begin in edges:
        inside = (time >= begin) & (time < begin + window)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"fewer than two samples in the window at {begin:.3g} s")
        centres.append(begin + window / 2)
        amplitudes.append(np.ptp(difference[inside]) / 2)
    return np.array(centres), np.array(amplitudes)


def time_to_swing(time, difference, supply, start=KICK_AT, share=SHARE, window=WINDOW, tail=TAIL):
    """Time after start at which the envelope first reaches share of full swing,
    interpolated between window centres. Returns (time, full swing). The run must
    end settled, at a swing that is an oscillation and not a decaying kick."""
    centres, amplitudes = envelope(time, difference, window)
    last = centres >= centres[-1] - tail
    if np.count_nonzero(last) < 2:
        raise MeasurementError("the run is too short to hold its settled tail")
    full = float(amplitudes[last].mean())
    if full < SMALLEST * supply:
        raise MeasurementError(f"full swing {full:.3f} V is below {SMALLEST} of the supply: no start")
    if np.ptp(amplitudes[last]) > STEADY * full:
        raise MeasurementError("the swing is still moving at the end of the run")
    level = share * full
    above = np.flatnonzero(amplitudes >= level)
    first = int(above[0])
    if first == 0:
        return float(centres[0] - start), full
    fraction = (level - amplitudes[first - 1]) / (amplitudes[first] - amplitudes[first - 1])
    return float(centres[first - 1] + fraction * window - start), full


def kick_start(vdd, code, vctrl, folder, stop=STOP, name="startup"):
    """Time to full swing, full swing and rotation (phase of CK1 after CK0 over
    the last TAIL) of a kick start at one band."""
    probes = ["v(xosc.a0)", "v(xosc.b0)", "v(ck0)", "v(ck1)"]
    circuit = oscillator.oscillator(vdd, vctrl, [(0.0, code)]) + oscillator.kick()
    ngspice.run(oscillator.deck(name, circuit, probes, stop, f"{name}.dat"), folder, name)
    table = ngspice.read_table(folder / f"{name}.dat")
    difference = oscillator._column(table, "v(xosc.a0)") - oscillator._column(table, "v(xosc.b0)")
    start, full = time_to_swing(oscillator._column(table, "time"), difference, vdd)
    return start, full, oscillator.rotation(table, vdd, stop - TAIL, stop)
