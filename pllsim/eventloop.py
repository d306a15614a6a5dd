# ============================================================================
# eventloop.py  locked loop stepped from edge to edge
# ============================================================================
"""The locked loop as a sampled system: the pump drives the filter with a
current that changes only at the REF and FB edges and at the end of the reset
overlap, so the filter state and the integral of VCTRL are exact between edges.
The oscillator is linear in VCTRL about the lock point, and the divider counts
the modulator's words bit-exactly. With the pump as a pulse, the VCO sees the
filter move during each pulse; with the pump as an impulse at the later edge,
the loop is linear in the phase error.

Units are SI. The timing error at each REF edge is the excess VCO phase there
over N fref, as pllsim.model measures it.
"""
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .loopmath import Filter
from .measure import MeasurementError

PULSE   = "pulse"
IMPULSE = "impulse"


@dataclass(frozen=True)
class Locked:
    """A locked loop: filter (C3 with the varactor load), pump up and down currents and bleed (A),
    reset overlap (s), VCO gain (Hz/V), divider latency (s) and REF frequency (Hz)."""
    filter: Filter
    up: float
    down: float
    bleed: float
    treset: float
    kvco: float
    latency: float
    fref: float = 125e6

    def check(self):
        for name in ("up", "down", "kvco", "fref"):
            if not getattr(self, name) > 0:
                raise MeasurementError(f"{name} must be positive")
        for name in ("bleed", "treset", "latency"):
            if not getattr(self, name) >= 0:
                raise MeasurementError(f"{name} must not be negative")
        if not self.filter.c2 > 0 or not self.filter.c3 > 0 or not self.filter.r1 > 0 or not self.filter.r3 > 0:
            raise MeasurementError("the stepped loop needs every filter element")


class _Network:
    """Exact steps of the filter: state (C1 node, pump node, VCTRL) under a constant current."""

    def __init__(self, filter):
        g1, g3 = 1 / filter.r1, 1 / filter.r3
        conductance = np.array([[g1, -g1, 0.0], [-g1, g1 + g3, -g3], [0.0, -g3, g3]])
        capacitance = np.array([filter.c1, filter.c2, filter.c3])
        matrix = -conductance / capacitance[:, None]
        values, vectors = np.linalg.eig(matrix)
        self.values = [float(value) for value in values.real]
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.drive = [float(value) for value in self.inverse @ (np.array([0.0, 1.0, 0.0]) / capacitance)]
        self.output = [float(value) for value in self.vectors[2]]

    def vctrl(self, modes):
        return sum(output * mode for output, mode in zip(self.output, modes))

    def step(self, modes, current, span):
        """Modes after span and the integral of VCTRL over it. The three modes are stepped as plain
        floats, which is several times quicker than arrays this small."""
        after, integral = [], 0.0
        for value, mode, drive, output in zip(self.values, modes, self.drive, self.output):
            rate = value * span
            if abs(rate) < 1e-8:
                grow, first, second = 1 + rate, span * (1 + rate / 2), span * span * (0.5 + rate / 6)
            else:
                grow = math.exp(rate)
                first, second = (grow - 1) / value, (grow - 1 - rate) / (value * value)
            after.append(grow * mode + first * drive * current)
            integral += output * (first * mode + second * drive * current)
        return after, integral


def _pieces(t_fb, loop, mode):
    """Pieces (length s, current A, charge C added at its end) from half a period before the REF
    edge to half a period after it, for an FB edge at t_fb (s after the REF edge). The impulse pump
    puts the pulse's charge in at the end of the reset overlap."""
    half = 0.5 / loop.fref
    overlap = loop.up - loop.down
    if t_fb < 0:
        pulse = [(half + t_fb, 0.0), (-t_fb, -loop.down), (loop.treset, overlap)]
    else:
        pulse = [(half, 0.0), (t_fb, loop.up), (loop.treset, overlap)]
    rest = 2 * half - sum(length for length, _ in pulse)
    if rest < 0:
        raise MeasurementError(f"FB at {t_fb:.3e} s leaves its cycle")
    pieces = pulse + [(rest, 0.0)]
    if mode == IMPULSE:
        charge = sum(length * current for length, current in pieces)
        before = sum(length for length, _ in pulse)
        return [(before, -loop.bleed, charge), (rest, -loop.bleed, 0.0)]
    return [(length, current - loop.bleed, 0.0) for length, current in pieces]


def run(loop, words, ratio, mode=PULSE, settle=512):
    """Timing error (s) at each REF edge for the divider counts in words (16 + P, one a cycle),
    after settle cycles that are dropped. ratio is the mean that the modulator holds. Raises when
    an FB edge leaves its cycle."""
    loop.check()
    if mode not in (PULSE, IMPULSE):
        raise MeasurementError(f"pump mode {mode!r} is not {PULSE} or {IMPULSE}")
    counts = np.asarray(words, dtype=float)
    if counts.ndim != 1 or counts.size <= settle + 1 or not np.all(np.isfinite(counts)):
        raise MeasurementError(f"the divider words must be finite, one a cycle, more than {settle + 1}")
    if not abs(float(np.mean(counts)) - ratio) < 0.01:
        raise MeasurementError(f"the words average {np.mean(counts):.5f}, not the ratio {ratio:.5f}")
    half = 0.5 / loop.fref
    rate = ratio * loop.fref
    network = _Network(loop.filter)

    def advance(modes, phase, pieces):
        for length, current, charge in pieces:
            modes, integral = network.step(modes, current, length)
            phase += rate * length + loop.kvco * integral
            if charge:
                modes = [mode + drive * charge for mode, drive in zip(modes, network.drive)]
        return modes, phase

    def crossing(modes, phase, current):
        """Time (s, within half a period) at which the phase from (modes, phase) under current reaches zero."""
        def phase_at(span):
            return advance(modes, phase, [(span, current, 0.0)])

        span = min(max(-phase / rate, 0.0), half)
        for _ in range(8):
            after, value = phase_at(span)
            if abs(value) < 1e-13:
                return span
            span = min(max(span - value / (rate + loop.kvco * network.vctrl(after)), 0.0), half)
        return brentq(lambda t: phase_at(t)[1], 0.0, half, xtol=1e-19)

    # Start at the lock point: FB lags REF so that the UP charge cancels the bleed.
    lag = loop.bleed / loop.up / loop.fref
    modes = [0.0, 0.0, 0.0]
    phase = -rate * (lag - loop.latency) - rate * half     # VCO phase less the count due, at -T/2
    residue = 0.0                                          # counts due less the mean ratio, cycles
    after_ref = loop.up - loop.bleed if mode == PULSE else -loop.bleed
    errors = np.empty(counts.size)
    for index, count in enumerate(counts):
        ref_modes, at_ref = advance(modes, phase, [(half, -loop.bleed, 0.0)])
        errors[index] = (at_ref + residue) / rate

        # The VCO reaches the count at t_vco and FB rises one latency later.
        if phase >= 0:
            raise MeasurementError(f"cycle {index}: FB leads REF by more than half a period")
        if at_ref >= 0:
            t_vco = crossing(modes, phase, -loop.bleed) - half
        else:
            if advance(ref_modes, at_ref, [(half, after_ref, 0.0)])[1] < 0:
                raise MeasurementError(f"cycle {index}: FB falls more than half a period behind REF")
            t_vco = crossing(ref_modes, at_ref, after_ref)
        modes, phase = advance(modes, phase, _pieces(t_vco + loop.latency, loop, mode))

        phase -= count
        residue += count - ratio
    return errors[settle:]
