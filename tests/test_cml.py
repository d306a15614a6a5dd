# ============================================================================
# test_cml.py  division check of the CML 2/3 stage
# ============================================================================
import numpy as np
import pytest

from pllsim import cml
from pllsim.measure import MeasurementError

VDD = 1.2


def divided(frequencies, step_time=16e-9, lead=3e-9, wrong_at=None, sample=2e-12):
    """A table as the stage bench writes it, from an ideal 2/3 stage: modin is
    high one output period in eight, p low eight periods in 32, and each command
    (modin AND p rising) stretches the period it arrives in to three input cycles. wrong_at = (step, what) spoils the first command of a step:
    'missed' leaves its period at two, 'extra' adds a period of three without a
    command, 'four' makes it four."""
    stop = lead + step_time * len(frequencies)
    time = np.arange(0.0, stop, sample)
    kstep = np.clip(np.floor((time - lead) / step_time), -1, len(frequencies) - 1)
    freq = np.asarray(frequencies)[np.maximum(kstep, 0).astype(int)]
    phase = np.concatenate(([0.0], np.cumsum(freq[:-1] * sample)))
    clock = np.sin(2 * np.pi * phase)
    input_edges = np.interp(np.arange(1, int(phase[-1])), phase, time)

    output_edges, modin_edges, p_level, commands = [input_edges[0]], [], [], []
    position, count, spoiled = 0, 0, set()
    while True:
        modin_high = count % 8 == 0
        p_high = (count // 8) % 4 != 3
        start = output_edges[-1]
        step = int(np.clip(np.floor((start - lead) / step_time), -1, len(frequencies) - 1))
        command = modin_high and p_high
        cycles = 3 if command else 2
        if wrong_at and step == wrong_at[0] and step not in spoiled and start > lead + step_time * step:
            if wrong_at[1] == "missed" and command:
                cycles = 2
                spoiled.add(step)
            elif wrong_at[1] == "extra" and not command:
                cycles = 3
                spoiled.add(step)
            elif wrong_at[1] == "four" and command:
                cycles = 4
                spoiled.add(step)
        if command:
            commands.append(start + 50e-12)
        position += cycles
        if position >= input_edges.size:
            break
        output_edges.append(input_edges[position])
        modin_edges.append((start, modin_high))
        p_level.append((start, p_high))
        count += 1

    output_edges = np.asarray(output_edges) + 40e-12    # the stage's delay
    index = np.searchsorted(output_edges, time, side="right") - 1
    valid = index >= 0
    modin = np.zeros_like(time)
    p = np.zeros_like(time)
    for (start, high), (_, p_high) in zip(modin_edges, p_level):
        after = time >= start + 50e-12
        modin[after] = VDD if high else 0.0
        p[after] = VDD if p_high else 0.0
    half = np.zeros_like(time)
    for first, second in zip(output_edges[:-1], output_edges[1:]):
        inside = (time >= first) & (time < first + (second - first) / 2)
        half[inside] = 1.0
    out = np.where(valid, 2 * half - 1, -1.0) * 0.2
    shifted = np.interp(time - 60e-12, time, (out > 0) * VDD)
    return {"time": time, "v(kstep)": kstep, "v(freq)": freq,
            "v(ckp)": VDD / 2 + 0.4 * clock, "v(ckn)": VDD / 2 - 0.4 * clock,
            "v(outp)": VDD / 2 + out / 2, "v(outn)": VDD / 2 - out / 2, "v(ck1)": shifted,
            "v(ck2)": halves(time, shifted), "v(modin)": modin, "v(p)": p}


def halves(time, clock, delay=50e-12, skip=None):
    """The next cell dividing by 2: it toggles 50 ps after each rising edge of
    clock; skip = a time after which it misses one edge."""
    edges = time[np.flatnonzero((clock[1:] > VDD / 2) & (clock[:-1] <= VDD / 2)) + 1]
    if skip is not None:
        edges = np.delete(edges, np.searchsorted(edges, skip))
    toggles = np.searchsorted(edges + delay, time, side="right")
    return (toggles % 2) * VDD


FREQUENCIES = [3.0e9, 3.4e9, 3.8e9, 4.2e9, 4.6e9]


# ---------------------------------------------------------------- known answers

def test_right_stage_reaches_the_top_step():
    found = cml.steps(divided(FREQUENCIES), VDD)
    assert [round(step.frequency / 1e8) for step in found] == [30, 34, 38, 42, 46]
    assert all(step.right and step.shifter_right for step in found)
    assert all(step.commands >= 1 for step in found)
    assert cml.highest_right(found) == pytest.approx(4.6e9)


@pytest.mark.parametrize("what", ["missed", "extra", "four"])
def test_a_wrong_period_ends_the_run_below_its_step(what):
    found = cml.steps(divided(FREQUENCIES, wrong_at=(3, what)), VDD)
    assert [step.right for step in found] == [True, True, True, False, True]
    assert cml.highest_right(found) == pytest.approx(3.8e9)


def test_lowest_step_wrong_gives_zero():
    found = cml.steps(divided(FREQUENCIES, wrong_at=(0, "missed")), VDD)
    assert cml.highest_right(found) == 0.0


def test_steps_in_either_order_give_the_same_top():
    found = cml.steps(divided(FREQUENCIES, wrong_at=(4, "extra")), VDD)
    assert cml.highest_right(found) == pytest.approx(4.2e9)
    assert cml.highest_right(list(reversed(found))) == pytest.approx(4.2e9)


def test_divide_by_four_is_not_two():
    counted = cml.counts(np.arange(0, 20), np.arange(0, 20, 4) - 0.5)
    assert list(counted) == [4, 4, 4, 4]
    assert not cml.expected(np.arange(0, 20, 4) - 0.5, [], counted).any()


def test_command_reads_both_pins_on_the_rising_and():
    time = np.arange(10.0)
    modin = np.array([0, 1, 1, 0, 1, 1, 1, 0, 0, 0]) * VDD
    p = np.array([1, 1, 1, 1, 0, 0, 1, 1, 0, 0]) * VDD
    assert list(cml.commands(time, modin, p, VDD)) == [1.0, 6.0]
    assert list(cml.commands(time, VDD - modin, p, VDD)) == [3.0, 7.0]


def test_shifter_missing_an_edge_is_caught():
    table = divided(FREQUENCIES)
    late = table["time"] > 3e-9 + 4.5 * 16e-9
    table["v(ck1)"] = np.where(late, 0.0, table["v(ck1)"])
    found = cml.steps(table, VDD)
    assert cml.highest_right(found) == pytest.approx(4.6e9)
    assert cml.highest_right(found, "shifter_right") == pytest.approx(4.2e9)


# ---------------------------------------------------------------- bad input

def test_missing_column_fails():
    table = divided(FREQUENCIES[:2])
    del table["v(p)"]
    with pytest.raises(MeasurementError):
        cml.steps(table, VDD)


def test_garbled_column_fails():
    table = divided(FREQUENCIES[:2])
    table["v(outp)"][100] = np.nan
    with pytest.raises(MeasurementError):
        cml.steps(table, VDD)


def test_a_stage_that_never_toggles_fails():
    table = divided(FREQUENCIES[:2])
    table["v(outp)"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasurementError):
        cml.steps(table, VDD)


def test_a_step_without_commands_fails():
    found = [cml.Step(3.0e9, 10, 2, True, True), cml.Step(3.1e9, 10, 0, True, True)]
    with pytest.raises(MeasurementError):
        cml.highest_right(found)


def test_a_swallow_past_the_latency_is_wrong():
    edges = np.arange(9.0)
    right_late = cml.expected(edges, [0.5], np.array([2, 2, 3, 2, 2, 2, 2, 2]))
    too_late = cml.expected(edges, [0.5], np.array([2, 2, 2, 3, 2, 2, 2, 2]))
    assert right_late.all()
    assert list(too_late) == [False, False, False, False, True, True, True, True]


# ---------------------------------------------------------------- shifter swing and next cell

def square(low=0.0, high=VDD, period=400e-12, cycles=6, sample=2e-12):
    time = np.arange(0.0, period * cycles, sample)
    phase = (time / period) % 1.0
    edge = 20e-12 / period
    level = np.clip(np.minimum(phase / edge, (0.5 - phase) / edge + 1), 0, 1)
    level[phase > 0.5 + edge] = 0.0
    return time, low + (high - low) * level


def test_full_swing_square_and_its_rising_edges():
    time, value = square()
    edges, full = cml.cycles(time, value, VDD)
    assert np.diff(edges) == pytest.approx(400e-12, abs=1e-13)
    assert edges[0] == pytest.approx(10e-12, abs=2e-12)
    assert full[:-1].all() and not full[-1]


@pytest.mark.parametrize("low, high, right", [
    (0.0, VDD, True), (0.05 * VDD, 0.95 * VDD, True), (0.3, VDD, False), (0.0, 0.8 * VDD, False)])
def test_swing_bounds(low, high, right):
    time, value = square(low, high)
    _, full = cml.cycles(time, value, VDD)
    assert list(full[:-1]) == [right] * (full.size - 1)


def test_next_cell_periods_of_two_edges():
    edges = np.arange(10.0)
    assert list(cml.halved(edges, [0.5, 2.5, 4.5, 6.5])) == [False] + [True] * 6 + [False] * 3
    assert list(cml.halved(edges, [0.5, 3.5, 5.5])) == [False, False, False, False, True, True] + [False] * 4


def test_shifter_short_of_full_swing_is_caught():
    table = divided(FREQUENCIES)
    late = table["time"] > 3e-9 + 3.5 * 16e-9
    table["v(ck1)"] = np.where(late, 0.25 * VDD + 0.7 * table["v(ck1)"], table["v(ck1)"])
    found = cml.steps(table, VDD)
    assert cml.highest_right(found) == pytest.approx(4.6e9)
    assert cml.highest_right(found, "shifter_right") == pytest.approx(3.8e9)


def test_next_cell_missing_a_count_is_caught():
    table = divided(FREQUENCIES)
    table["v(ck2)"] = halves(table["time"], table["v(ck1)"], skip=3e-9 + 2.5 * 16e-9)
    found = cml.steps(table, VDD)
    assert cml.highest_right(found) == pytest.approx(4.6e9)
    assert cml.highest_right(found, "shifter_right") == pytest.approx(3.4e9)


def test_follows_needs_one_verdict_for_each_edge():
    with pytest.raises(MeasurementError):
        cml.follows([0.0, 1.0, 2.0], [0.5, 1.5], [True])


# ---------------------------------------------------------------- supply current

def test_step_mean_is_time_weighted_and_picks_its_step():
    time = np.concatenate((np.linspace(0, 1e-9, 5), np.linspace(1.001e-9, 2e-9, 500)))
    step = np.where(time < 1e-9, 0.0, 1.0)
    table = {"time": time, "v(kstep)": step, "v(freq)": 3.0e9 + 0.2e9 * step,
             "i(vshift)": np.where(step == 0, -1e-3, -2e-3)}
    assert cml.step_mean(table, "i(vshift)", 3.2e9) == pytest.approx(-2e-3, rel=1e-6)
    assert cml.step_mean(table, "i(vshift)", 3.0e9) == pytest.approx(-1e-3, rel=1e-6)


def test_step_mean_fails_on_a_missing_or_garbled_column_or_step():
    table = {"time": np.arange(4.0), "v(kstep)": np.zeros(4), "v(freq)": np.full(4, 3e9),
             "i(vshift)": np.array([1.0, np.nan, 1.0, 1.0])}
    with pytest.raises(MeasurementError):
        cml.step_mean(table, "i(vdd)", 3e9)
    with pytest.raises(MeasurementError):
        cml.step_mean(table, "i(vshift)", 3e9)
    table["i(vshift)"] = np.ones(4)
    with pytest.raises(MeasurementError):
        cml.step_mean(table, "i(vshift)", 3.6e9)


def test_shifter_is_judged_on_the_periods_that_divided_right():
    found = cml.steps(divided(FREQUENCIES, wrong_at=(1, "missed")), VDD)
    assert cml.highest_right(found) == pytest.approx(3.0e9)
    assert cml.highest_right(found, "shifter_right") == pytest.approx(4.6e9)
    table = divided(FREQUENCIES, wrong_at=(1, "missed"))
    table["v(ck1)"] = np.full_like(table["time"], VDD)
    found = cml.steps(table, VDD)
    assert not any(step.shifter_right for step in found)
