# ============================================================================
# phase.py  spacing of the eight oscillator phases
# ============================================================================
"""Spacing of the eight buffered phases ck0..ck7. Times are in seconds and
phases in degrees. A record that does not give a settled spacing raises
MeasurementError."""
from dataclasses import dataclass

import numpy as np

from . import measure
from .measure import MeasurementError

TAPS    = 8
IDEAL   = 360.0 / TAPS
CYCLES  = 3         # whole cycles of ck0 that are averaged
STEADY  = 0.3       # a pair may move this much over those cycles, a tenth of the row's limit


@dataclass
class Spacing:
    spacings: np.ndarray   # pair k is ck(k) to ck(k+1), the last ck7 to ck0
    frequency: float
    cycles: int
    movement: float        # largest change of any pair over the cycles

    @property
    def errors(self):
        return np.abs(self.spacings - IDEAL)

    @property
    def worst(self):
        return float(self.errors.max())

    @property
    def worst_pair(self):
        return int(np.argmax(self.errors))


def pair_name(pair):
    return f"ck{pair}->ck{(pair + 1) % TAPS}"


def spacing(time, taps, level, cycles=CYCLES, steady=STEADY):
    """Spacing of adjacent taps over the last whole cycles of ck0.

    Each cycle runs from a rising crossing of ck0 at level to the next one, and
    every other tap must cross rising exactly once inside it. A tap's phase is
    the time of that crossing after the cycle's start as a share of the cycle,
    and pair k spans tap k to tap k+1 (tap 8 is the next ck0 at 360 degrees).
    A reversed rotation therefore reads spacings near -45 degrees."""
    if len(taps) != TAPS:
        raise MeasurementError(f"{len(taps)} taps, {TAPS} are needed")
    if not isinstance(cycles, int) or cycles < 1:
        raise MeasurementError(f"cycles = {cycles!r} must be a positive whole number")
    edges = [measure.crossings(time, values, level) for values in taps]
    reference = edges[0]
    if reference.size < cycles + 1:
        raise MeasurementError(f"ck0 crosses {reference.size} times, {cycles + 1} are needed for {cycles} whole cycles")

    # last whole cycles in which every tap has crossed
    phases = []
    for begin, end in zip(reference[-cycles - 1:-1], reference[-cycles:]):
        row = [0.0]
        for tap in range(1, TAPS):
            inside = edges[tap][(edges[tap] >= begin) & (edges[tap] < end)]
            if inside.size != 1:
                raise MeasurementError(f"ck{tap} crosses {inside.size} times in the ck0 cycle at {begin:.4g} s")
            row.append(360.0 * (inside[0] - begin) / (end - begin))
        phases.append(row + [360.0])
    spacings = np.diff(np.array(phases), axis=1)

    movement = float(np.ptp(spacings, axis=0).max())
    if movement > steady:
        raise MeasurementError(f"a pair moves {movement:.3f} deg over the last {cycles} cycles: not settled")
    period = (reference[-1] - reference[-cycles - 1]) / cycles
    return Spacing(spacings.mean(axis=0), float(1.0 / period), cycles, movement)


def read(table, level, cycles=CYCLES, steady=STEADY):
    """spacing() of the columns time and v(ck0)..v(ck7) of a run's table."""
    names = ["time"] + [f"v(ck{tap})" for tap in range(TAPS)]
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasurementError(f"the record lacks {', '.join(missing)}")
    return spacing(table["time"], [table[name] for name in names[1:]], level, cycles, steady)
