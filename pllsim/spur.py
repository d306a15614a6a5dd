# ============================================================================
# spur.py  fractional spurs and noise of a locked record
# ============================================================================
"""Lines at the fractional offsets of the output phase, told apart from the
shaped quantisation noise around them. The record is the timing error (s) at
each REF edge of a locked run, and the output phase is 2 pi N fref times it. A
phase line of peak beta radians puts beta/2 into each sideband.

A line keeps its level as the record grows, while the noise in one bin falls
3 dB for each doubling. A level is therefore taken as a line only where it
stands DETECT_DB above the local noise in the whole record and in its first
half, and reads within HOLD_DB at both lengths. Where no line is found, the
level reported is the least that a line there would need to be found in both
records, or the reading if that is higher, so the figure stays an upper bound
of the spur.
"""
import math
from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError

FLAT_TOP     = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
LEAST_CYCLES = 1 << 14
DETECT_DB    = 10.0
HOLD_DB      = 1.0
PEAK_BINS    = 2        # either side of the offset, which the flat top spans
FLOOR_BINS   = (8, 48)  # nearest and farthest neighbour bins that give the local noise


@dataclass(frozen=True)
class Line:
    """One fractional offset: levels (dBc) in the whole record and in its first half, the local
    noise of one bin in each (dBc), and the level that the figure takes."""
    offset: float
    level: float
    half: float
    floor: float
    half_floor: float
    found: bool
    bound: float


def output_phase(timing_error, fref, ratio):
    """Output phase (rad) from the timing error, with its mean and slope taken out."""
    try:
        error = np.asarray(timing_error, dtype=float)
    except (TypeError, ValueError) as problem:
        raise MeasurementError(f"the timing error is not numeric: {problem}") from problem
    if error.ndim != 1 or error.size < 64 or not np.all(np.isfinite(error)):
        raise MeasurementError("the timing error needs at least 64 finite samples in one row")
    if not (fref > 0 and ratio > 0):
        raise MeasurementError("fref and the ratio must be positive")
    phase = 2 * np.pi * ratio * fref * error
    index = np.arange(phase.size)
    return phase - np.polyval(np.polyfit(index, phase, 1), index)


def _flat_top(count):
    angle = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** index * weight * np.cos(index * angle) for index, weight in enumerate(FLAT_TOP))


def amplitudes(phase):
    """Peak amplitude (rad) of a phase tone at each bin, through the flat-top window."""
    window = _flat_top(phase.size)
    return 2 * np.abs(np.fft.rfft(phase * window)) / window.sum()


def offsets(fref, ratio, harmonics=8):
    """Distinct fractional offsets (Hz) of the first harmonics of the fraction. Offsets closer than the
    resolution of the shortest record are one."""
    fraction = ratio - math.floor(ratio)
    if min(fraction, 1 - fraction) < 1e-9:
        raise MeasurementError("an integer ratio has no fractional spur")
    found = []
    for harmonic in range(1, harmonics + 1):
        offset = (fraction * harmonic) % 1.0
        offset = min(offset, 1.0 - offset) * fref
        if offset > 0 and not any(abs(offset - seen) < fref / LEAST_CYCLES for seen in found):
            found.append(offset)
    return found


def _read(spectrum, resolution, offset, others):
    """Peak level (dBc) near an offset and the mean noise of one bin (dBc) around it."""
    centre = int(round(offset / resolution))
    if centre - FLOOR_BINS[1] < 1 or centre + FLOOR_BINS[1] >= spectrum.size:
        return None
    peak = float(spectrum[centre - PEAK_BINS:centre + PEAK_BINS + 1].max())
    distance = np.abs(np.arange(spectrum.size) - centre)
    near = (distance >= FLOOR_BINS[0]) & (distance <= FLOOR_BINS[1])
    for other in others:
        near &= np.abs(np.arange(spectrum.size) - other / resolution) > FLOOR_BINS[0]
    if np.count_nonzero(near) < 16:
        return None
    # The median of a bin's noise power is ln 2 of its mean.
    noise = float(np.median(spectrum[near] ** 2)) / math.log(2)
    return 20 * math.log10(max(peak, 1e-30) / 2), 10 * math.log10(max(noise, 1e-60) / 4)


def lines(timing_error, fref, ratio, harmonics=8, least=LEAST_CYCLES):
    """A Line for each fractional offset that both record lengths resolve."""
    phase = output_phase(timing_error, fref, ratio)
    if phase.size < least:
        raise MeasurementError(f"the record holds {phase.size} cycles, fewer than {least}")
    candidates = offsets(fref, ratio, harmonics)
    records = [phase, phase[:phase.size // 2]]
    spectra = [(amplitudes(record), fref / record.size) for record in records]
    found = []
    for offset in candidates:
        others = [other for other in candidates if other != offset]
        readings = [_read(spectrum, resolution, offset, others) for spectrum, resolution in spectra]
        if any(reading is None for reading in readings):
            continue
        (level, floor), (half, half_floor) = readings
        line = (level - floor >= DETECT_DB and half - half_floor >= DETECT_DB and abs(level - half) <= HOLD_DB)
        bound = level if line else max(level, max(floor, half_floor) + DETECT_DB)
        found.append(Line(offset, level, half, floor, half_floor, line, bound))
    if not found:
        raise MeasurementError(f"a record of {phase.size} cycles resolves no fractional offset of N = {ratio:.6f}")
    return found


def worst(found):
    """The Line with the highest figure."""
    if not found:
        raise MeasurementError("no fractional offset was measured")
    return max(found, key=lambda line: line.bound)


def noise(timing_error, fref, ratio):
    """Integrated noise of the output phase (dBc, rad^2 in dB) and rms timing error (s) of the record."""
    phase = output_phase(timing_error, fref, ratio)
    variance = float(np.var(phase))
    return 10 * math.log10(max(variance, 1e-60)), math.sqrt(variance) / (2 * np.pi * ratio * fref)


def _detrended(values):
    index = np.arange(values.size)
    return values - np.polyval(np.polyfit(index, values, 1), index)


def align(record, reference):
    """Index of reference at which a record of the same loop fits best, and the correlation there.
    Both are timing errors of one cycle each; a mean and slope are taken out of every stretch."""
    record = np.asarray(record, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if record.ndim != 1 or record.size < 64 or not np.all(np.isfinite(record)):
        raise MeasurementError("the record to align needs at least 64 finite samples")
    if reference.ndim != 1 or reference.size <= record.size or not np.all(np.isfinite(reference)):
        raise MeasurementError("the reference must be finite and longer than the record")
    count = record.size
    shape = _detrended(record)
    shape /= np.linalg.norm(shape)
    scaled = reference / max(float(np.std(reference)), 1e-300)

    # The shape has no mean or slope, so its product with a stretch needs no detrending. The
    # stretch's own norm after detrending comes from running sums.
    products = np.correlate(scaled, shape, mode="valid")
    index = np.arange(scaled.size, dtype=float)
    starts = np.arange(products.size, dtype=float)

    def running(values):
        total = np.concatenate(([0.0], np.cumsum(values)))
        return total[count:] - total[:-count]

    plain, weighted, squares = running(scaled), running(index * scaled), running(scaled * scaled)
    local = weighted - starts * plain
    k = np.arange(count, dtype=float)
    gram = np.array([[count, k.sum()], [k.sum(), (k * k).sum()]])
    inverse = np.linalg.inv(gram)
    fitted = inverse[0, 0] * plain ** 2 + 2 * inverse[0, 1] * plain * local + inverse[1, 1] * local ** 2
    norms = np.sqrt(np.maximum(squares - fitted, 1e-300))
    correlation = products / norms
    best = int(np.argmax(correlation))
    return best, float(correlation[best])
