# ============================================================================
# cml.py  division check of the CML 2/3 stage
# ============================================================================
"""The shifter is judged only on output periods that the stage divided right,
because a wrong period can be a runt, which no shifter need follow."""
from dataclasses import dataclass

import numpy as np

from . import measure
from .measure import MeasurementError

COLUMNS = ("time", "v(kstep)", "v(freq)", "v(ckp)", "v(ckn)", "v(outp)", "v(outn)", "v(ck1)",
           "v(ck2)", "v(modin)", "v(p)")
LATENCY = 2               # output periods from a command's arrival to the period it stretches
LOW     = 0.1             # full swing, as a share of the supply
HIGH    = 0.9
TAIL    = 1.5e-9          # end of the table left unjudged (s): cycles that start there run past it


@dataclass
class Step:
    frequency: float             # input frequency of the step (Hz)
    periods: int                 # output periods that start in the step
    commands: int                # divide-by-3 commands that arrive in the step
    right: bool                  # every period of the step divided as commanded
    shifter_right: bool          # the shifter followed every period that divided right


# ---------------------------------------------------------------- pieces

def counts(input_edges, output_edges):
    """Input edges in each output period [output_edges[i], output_edges[i + 1])."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if output_edges.size < 2:
        raise MeasurementError(f"{output_edges.size} output edges, at least 2 are needed")
    if np.any(np.diff(output_edges) <= 0):
        raise MeasurementError("output edges are not increasing")
    index = np.searchsorted(input_edges, output_edges, side="left")
    return np.diff(index)


def commands(time, modin, p, vdd):
    """Times at which modin AND p rises, each pin read at half the supply."""
    time = np.asarray(time, dtype=float)
    both = (np.asarray(modin) > vdd / 2) & (np.asarray(p) > vdd / 2)
    if both.shape != time.shape:
        raise MeasurementError("modin, p and time differ in length")
    rises = np.flatnonzero(both[1:] & ~both[:-1]) + 1
    return time[rises]


def expected(output_edges, command_times, counted):
    """Whether each output period, given its count, divided as commanded. A command
    takes the first period of three input cycles that starts no earlier than the
    period it arrives in and at most LATENCY periods later; a period of three with no
    command, a command with no such period, or any other count is wrong. The bench
    spaces commands by eight output periods or more, so the windows never overlap."""
    output_edges = np.asarray(output_edges, dtype=float)
    counted = np.asarray(counted)
    if counted.size != output_edges.size - 1:
        raise MeasurementError("one count is needed for each output period")
    right = np.isin(counted, (2, 3))
    taken = np.zeros(counted.size, dtype=bool)
    for moment in np.asarray(command_times, dtype=float):
        arrival = np.searchsorted(output_edges, moment, side="right") - 1
        if arrival < 0 or arrival >= counted.size:
            continue
        window = [index for index in range(arrival, arrival + LATENCY + 1) if index < counted.size]
        served = [index for index in window if counted[index] == 3 and not taken[index]]
        if served:
            taken[served[0]] = True
        else:
            right[window] = False
    right &= (counted != 3) | taken
    return right


def cycles(time, value, vdd):
    """Rising edges of a CMOS waveform at half the supply, and for the cycle
    from each edge to the next whether it swings fully."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape:
        raise MeasurementError("the shifter's output and time differ in length")
    rising = measure.crossings(time, value, vdd / 2, "rising")
    full = np.zeros(rising.size, dtype=bool)
    for index, (start, stop) in enumerate(zip(rising[:-1], rising[1:])):
        inside = (time >= start) & (time < stop)
        if np.any(inside):
            full[index] = value[inside].min() < LOW * vdd and value[inside].max() > HIGH * vdd
    return rising, full


def halved(shifted_edges, next_edges):
    """Whether each shifter edge falls in an output period of the next cell
    that holds exactly two shifter edges."""
    shifted_edges = np.asarray(shifted_edges, dtype=float)
    next_edges = np.asarray(next_edges, dtype=float)
    period = np.searchsorted(next_edges, shifted_edges, side="right") - 1
    inside = (period >= 0) & (period < next_edges.size - 1)
    held = np.bincount(period[inside], minlength=max(next_edges.size - 1, 0))
    right = np.zeros(shifted_edges.size, dtype=bool)
    right[inside] = held[period[inside]] == 2
    return right


def follows(output_edges, shifted_edges, usable):
    """Whether each output period holds exactly one rising edge of the shifter
    and that edge starts a usable cycle."""
    output_edges = np.asarray(output_edges, dtype=float)
    shifted_edges = np.asarray(shifted_edges, dtype=float)
    usable = np.asarray(usable, dtype=bool)
    if usable.size != shifted_edges.size:
        raise MeasurementError("one verdict is needed for each shifter edge")
    first = np.searchsorted(shifted_edges, output_edges[:-1], side="left")
    last = np.searchsorted(shifted_edges, output_edges[1:], side="left")
    right = (last - first) == 1
    right[right] = usable[first[right]]
    return right


# ---------------------------------------------------------------- bench

def steps(table, vdd):
    """Verdict of each frequency step. Periods before the first step (kstep < 0)
    or in the last TAIL of the table are not counted."""
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise MeasurementError(f"the table has no {', '.join(missing)}")
    time = table["time"]
    for name in COLUMNS:
        if not np.all(np.isfinite(table[name])):
            raise MeasurementError(f"{name} holds a value that is not finite")

    inputs = measure.crossings(time, table["v(ckp)"] - table["v(ckn)"], 0.0, "rising")
    outputs = measure.crossings(time, table["v(outp)"] - table["v(outn)"], 0.0, "rising")
    shifted, full = cycles(time, table["v(ck1)"], vdd)
    after = measure.crossings(time, table["v(ck2)"], vdd / 2, "rising")
    usable = full & halved(shifted, after)
    orders = commands(time, table["v(modin)"], table["v(p)"], vdd)

    counted = counts(inputs, outputs)
    right = expected(outputs, orders, counted)
    shifter = follows(outputs, shifted, usable)
    starts = outputs[:-1]
    step_of = np.round(np.interp(starts, time, table["v(kstep)"])).astype(int)
    step_of[starts > time[-1] - TAIL] = -1
    frequency_of = np.interp(starts, time, table["v(freq)"])
    arriving = np.round(np.interp(orders, time, table["v(kstep)"])).astype(int)

    found = []
    for step in sorted(set(step_of[step_of >= 0])):
        inside = step_of == step
        found.append(Step(frequency=float(np.median(frequency_of[inside])),
                          periods=int(np.count_nonzero(inside)),
                          commands=int(np.count_nonzero(arriving == step)),
                          right=bool(np.all(right[inside])),
                          shifter_right=bool(np.any(inside & right) and np.all(shifter[inside & right]))))
    if not found:
        raise MeasurementError("no output period falls in a frequency step")
    return found


def step_mean(table, column, frequency):
    """Time-weighted mean of a column over the step at the given input frequency."""
    for name in ("time", "v(kstep)", "v(freq)", column):
        if name not in table:
            raise MeasurementError(f"the table has no {name}")
    time = np.asarray(table["time"], dtype=float)
    inside = (np.abs(table["v(freq)"] - frequency) < 1e6) & (table["v(kstep)"] >= 0)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no step at {frequency / 1e9:.3f} GHz")
    value = np.asarray(table[column], dtype=float)[inside]
    if not np.all(np.isfinite(value)):
        raise MeasurementError(f"{column} holds a value that is not finite")
    span = time[inside][-1] - time[inside][0]
    return float(np.sum((value[1:] + value[:-1]) / 2 * np.diff(time[inside])) / span)


def highest_right(found, attribute="right", least_commands=1):
    """Frequency of the last step of an unbroken run of right steps from the lowest;
    0 when the lowest step is wrong. A step with fewer commands than least_commands
    can't show division by 3 and raises."""
    ordered = sorted(found, key=lambda step: step.frequency)
    top = 0.0
    for step in ordered:
        if step.commands < least_commands:
            raise MeasurementError(f"the step at {step.frequency / 1e9:.2f} GHz has {step.commands} commands")
        if not getattr(step, attribute):
            break
        top = step.frequency
    return top
