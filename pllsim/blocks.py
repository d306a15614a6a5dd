# ============================================================================
# blocks.py  block figures for the loop model
# ============================================================================
"""Units are SI: Hz, V, A, F, ohm and seconds. A figure that the data cannot
give raises MeasurementError rather than return a default.
"""
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .loopmath import Filter
from .measure import MeasurementError


def _vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from error
    if array.ndim != 1 or array.size < minimum or not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} needs at least {minimum} finite values in one row")
    return array


# ---------------------------------------------------------------- band choice

def predict_bands(codes, frequencies, targets, neighbours=1, bands=16, beyond=3):
    """Band codes that the search may end in for each target, from a few bands
    measured at mid window: the two codes whose predicted frequencies bracket
    the target and neighbours more on either side. The bank adds capacitance in
    proportion to the code, so 1/f^2 is close to linear in it. A target up to
    beyond steps past an end band is served by that band at its preset edge."""
    codes = _vector("codes", codes, 2)
    frequencies = _vector("probe frequencies", frequencies, 2)
    targets = _vector("targets", targets)
    if codes.size != frequencies.size:
        raise MeasurementError("codes and probe frequencies differ in length")
    if np.any(frequencies <= 0):
        raise MeasurementError("probe frequencies must be positive")
    line = np.polyfit(codes, frequencies ** -2, 1)
    if line[0] <= 0:
        raise MeasurementError("the probe bands do not fall in frequency as the code rises")
    chosen = set()
    for target in targets:
        position = (target ** -2 - line[1]) / line[0]
        if not -beyond < position < bands - 1 + beyond:
            raise MeasurementError(f"no band is predicted near {target / 1e9:.3f} GHz")
        position = min(max(position, 0.0), bands - 1.0)
        first = max(0, math.floor(position) - neighbours)
        last = min(bands - 1, math.ceil(position) + neighbours)
        chosen.update(range(first, last + 1))
    return sorted(chosen)


def search_bands(middle, targets, neighbours=1, bands=16):
    """For each target, the band whose mid-window frequency lies nearest, where
    the band search counts, and its neighbours on either side. The search ends
    within a step of the target, so it can end in any of them. middle maps the
    measured codes to their mid-window frequency; a neighbour that was not
    measured raises."""
    if len(middle) < 2:
        raise MeasurementError("at least two measured bands are needed")
    codes = sorted(middle)
    frequencies = _vector("mid-window frequencies", [middle[code] for code in codes], 2)
    chosen = {}
    for target in _vector("targets", targets):
        nearest = codes[int(np.argmin(np.abs(frequencies - target)))]
        wanted = [code for code in range(nearest - neighbours, nearest + neighbours + 1) if 0 <= code < bands]
        missing = [code for code in wanted if code not in middle]
        if missing:
            raise MeasurementError(f"bands {missing} next to band {nearest} at {target / 1e9:.3f} GHz were not measured")
        chosen[float(target)] = wanted
    return chosen


def fill_bands(measured, bands=16):
    """Frequencies of every band code at one VCTRL level from the codes measured
    there (a dict of code to Hz). Codes left out are filled from a straight line
    of 1/f^2 against the code. Returns (array of bands values, codes filled)."""
    if len(measured) < 2:
        raise MeasurementError("at least two measured bands are needed to fill the rest")
    codes = _vector("codes", list(measured), 2)
    values = _vector("frequencies", list(measured.values()), 2)
    if np.any(values <= 0) or np.any((codes < 0) | (codes >= bands)):
        raise MeasurementError("measured bands need positive frequencies and codes inside the bank")
    line = np.polyfit(codes, values ** -2, 1)
    every = np.arange(bands)
    predicted = np.polyval(line, every)
    if np.any(predicted <= 0):
        raise MeasurementError("the straight line of 1/f^2 leaves the bank")
    filled = [int(code) for code in every if code not in measured]
    return np.array([measured.get(code, predicted[code] ** -0.5) for code in every]), filled


@dataclass(frozen=True)
class LockPoint:
    """One band at one output frequency: lock voltage (V), tuning slope (Hz/V)
    there, and the band's quadratic f(vctrl), highest power first."""
    code: int
    target: float
    vlock: float
    kvco: float
    coefficients: tuple


def lock_points(levels, curves, serving, low, high):
    """Lock points of the serving bands (a dict of target to codes) that reach
    their target between the window ends, the first and last level. curves maps
    a band code to its frequencies at the levels; a quadratic through them gives
    the lock voltage and the slope. A target that none of its bands reaches raises."""
    levels = _vector("levels", levels, 3)
    if not np.all(np.diff(levels) > 0) or not math.isclose(levels[0], low) or not math.isclose(levels[-1], high):
        raise MeasurementError(f"levels must rise from the window's low end {low} V to its high end {high} V")
    points = []
    for target, codes in serving.items():
        found = 0
        for code in codes:
            if code not in curves:
                raise MeasurementError(f"band {code} was not measured")
            frequencies = _vector(f"band {code}", curves[code], levels.size)
            if frequencies.size != levels.size:
                raise MeasurementError(f"band {code} has {frequencies.size} frequencies for {levels.size} levels")
            coefficients = np.polyfit(levels, frequencies, 2)
            slope = np.polyder(coefficients)
            if np.any(np.polyval(slope, np.linspace(low, high, 41)) <= 0):
                raise MeasurementError(f"band {code} does not rise over the whole window")
            if not frequencies[0] <= target <= frequencies[-1]:
                continue
            vlock = brentq(lambda v: np.polyval(coefficients, v) - target, low, high, xtol=1e-6)
            points.append(LockPoint(int(code), float(target), float(vlock),
                                    float(np.polyval(slope, vlock)), tuple(float(c) for c in coefficients)))
            found += 1
        if not found:
            raise MeasurementError(f"no serving band reaches {target / 1e9:.3f} GHz")
    return points


# ---------------------------------------------------------------- varactor load

def settled_charge(time, charge, edges, step, wait, flatness=0.05):
    """Charge delivered over the last nanosecond before a small step on VCTRL and
    over the second half of the wait after it. The charge is taken at the
    oscillator's rising edges, so the ripple of the varactors cancels. Charge
    that still moves by more than flatness of the step's share in the second
    half means the load has not settled. Returns (before, after)."""
    time = _vector("time", time, 2)
    charge = _vector("charge", charge, 2)
    edges = _vector("edges", edges, 2)
    if time.size != charge.size:
        raise MeasurementError("time and charge differ in length")
    samples = np.interp(edges, time, charge)
    before = samples[(edges < step) & (edges > step - 1e-9)]
    after = samples[(edges > step + 0.5 * wait) & (edges <= step + wait) & (edges <= time[-1])]
    if before.size < 2 or after.size < 2:
        raise MeasurementError(f"{before.size} edges before and {after.size} after the step are too few")
    moved = abs(after.mean() - before.mean())
    if np.ptp(after) > flatness * moved:
        raise MeasurementError(f"the charge still moves by {np.ptp(after):.3g} C of {moved:.3g} C after the step")
    return float(np.mean(before)), float(np.mean(after))


def capacitance_at(levels, capacitances, voltage):
    """Capacitance at voltage from values measured at a few levels (quadratic, or
    linear with two), held inside the measured span."""
    levels = _vector("levels", levels, 2)
    capacitances = _vector("capacitances", capacitances, 2)
    if levels.size != capacitances.size or np.any(capacitances <= 0):
        raise MeasurementError("capacitances must be positive, one for each level")
    if not levels.min() - 1e-9 <= voltage <= levels.max() + 1e-9:
        raise MeasurementError(f"{voltage} V is outside the measured levels")
    coefficients = np.polyfit(levels, capacitances, min(2, levels.size - 1))
    return float(np.polyval(coefficients, voltage))


def exponential_load(levels, capacitances, voltage, centre):
    """cv0 and cvk of C(v) = cv0 exp(cvk (v - centre)) that match the quadratic through the
    loads at voltage in value and slope, as capacitance_at reads them. Returns (cv0, cvk,
    capacitance at voltage)."""
    levels = _vector("levels", levels, 3)
    capacitances = _vector("capacitances", capacitances, 3)
    load = capacitance_at(levels, capacitances, voltage)
    if not load > 0:
        raise MeasurementError(f"the loads give {load:.3g} F at {voltage} V")
    slope = float(np.polyval(np.polyder(np.polyfit(levels, capacitances, 2)), voltage))
    cvk = slope / load
    return load * math.exp(-cvk * (voltage - centre)), cvk, load


# ---------------------------------------------------------------- filter

NOMINAL = np.array([1e-4, 1e-4, 1e-11, 1e-12, 1e-12])    # g1, g3 (S), C1, C2, C3 (F)


def filter_from_ac(frequency, current, vin, vc1, vout, tolerance=0.02):
    """Filter values from an AC run with a current into the pump node: node
    voltages of the pump node (vin), the R1-C1 node (vc1) and VCTRL (vout).
    The two branch equations and the node's current balance are linear in
    1/R1, 1/R3, C1, C2 and C3, so a least-squares solve gives them. A residual
    above tolerance of the current means the cell is not this network."""
    frequency = _vector("frequency", frequency, 3)
    current = np.asarray(current, dtype=complex)
    vin, vc1, vout = (np.asarray(value, dtype=complex) for value in (vin, vc1, vout))
    for name, value in (("current", current), ("vin", vin), ("vc1", vc1), ("vout", vout)):
        if value.shape != frequency.shape or not np.all(np.isfinite(value)):
            raise MeasurementError(f"{name} does not match the frequencies or is not finite")
    if np.any(frequency <= 0):
        raise MeasurementError("frequencies must be positive")
    omega = 2j * np.pi * frequency
    zero = np.zeros_like(vin)
    rows = [np.stack([vin - vc1, zero, -omega * vc1, zero, zero], axis=1),
            np.stack([zero, vin - vout, zero, zero, -omega * vout], axis=1),
            np.stack([vin - vc1, vin - vout, zero, omega * vin, zero], axis=1)]
    right = [zero, zero, current]
    matrix, vector = [], []
    for block, target in zip(rows, right):
        scale = 1 / np.max(np.abs(block * NOMINAL), axis=1)
        matrix.append(block * NOMINAL * scale[:, None])
        vector.append(target * scale)
    matrix = np.concatenate(matrix)
    vector = np.concatenate(vector)
    real_matrix = np.concatenate([matrix.real, matrix.imag])
    real_vector = np.concatenate([vector.real, vector.imag])
    solution, *_ = np.linalg.lstsq(real_matrix, real_vector, rcond=None)
    values = solution * NOMINAL
    if np.any(values <= 0):
        raise MeasurementError(f"the fit gives values that are not positive: {values}")
    g1, g3, c1, c2, c3 = values
    balance = (g1 * (vin - vc1) + g3 * (vin - vout) + omega * c2 * vin) - current
    residual = float(np.max(np.abs(balance) / np.abs(current)))
    if residual > tolerance:
        raise MeasurementError(f"the filter network fits its AC run only to {100 * residual:.1f} % of the current")
    return Filter(r1=float(1 / g1), c1=float(c1), c2=float(c2), r3=float(1 / g3), c3=float(c3)), residual


def with_load(filter, load):
    """The filter with a load capacitance added to C3."""
    return Filter(r1=filter.r1, c1=filter.c1, c2=filter.c2, r3=filter.r3, c3=filter.c3 + load)


# ---------------------------------------------------------------- pump

def pump_at(currents, voltage):
    """Pump current (mean of source and sink) and bleed at one VCTRL, from the
    DC sweeps of pump.currents."""
    try:
        vctrl = _vector("vctrl", currents["vctrl"], 2)
        up, down, bleed = (_vector(name, currents[name], vctrl.size) for name in ("up", "down", "bleed"))
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"pump sweep lacks {error}") from error
    if not up.size == down.size == bleed.size == vctrl.size:
        raise MeasurementError("pump sweeps differ in length")
    if not vctrl[0] <= voltage <= vctrl[-1]:
        raise MeasurementError(f"{voltage} V is outside the pump sweep")
    icp = 0.5 * (np.interp(voltage, vctrl, up) + np.interp(voltage, vctrl, down))
    return float(icp), float(np.interp(voltage, vctrl, bleed))


# ---------------------------------------------------------------- PFD

def pulse_widths(time, value, level):
    """Width of every complete pulse away from the level at which the wave starts."""
    time = _vector("time", time, 2)
    value = _vector("wave", value, 2)
    if time.size != value.size:
        raise MeasurementError("time and wave differ in length")
    high = value > level
    start_high = bool(high[0])
    change = np.flatnonzero(high[1:] != high[:-1])
    if change.size < 2:
        raise MeasurementError("the wave holds no complete pulse")

    def cross(index):
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)

    crossings = np.array([cross(index) for index in change])
    if crossings.size % 2:
        crossings = crossings[:-1]
    widths = crossings[1::2] - crossings[0::2]
    return widths, start_high
