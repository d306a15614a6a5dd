# ============================================================================
# test_divider.py  divider run measurements on a synthetic chain
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from pllsim import divider
from pllsim.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"

VDD      = 1.2
PERIOD   = 1 / 3.6e9
STEP     = 5e-12
DELAYS   = (45e-12, 160e-12, 130e-12, 130e-12, 140e-12)   # q0, ck1, ck2, ck3, fb
START    = 2e-9
READ     = (3.0e-9, 3.4e-9)                               # cell 0 samples modin here
WORD_LAG = 0.3e-9                                          # word change after the falling FB edge


def case():
    data = np.genfromtxt(CASES / "divider_words.csv", delimiter=",", names=True, dtype=int)
    return data["word"], data["count"]


def square(time, rises):
    """High from each rising edge to half-way to the next."""
    rises = np.asarray(rises)
    falls = np.append(rises[:-1] + np.diff(rises) / 2, rises[-1] + 1e-9)
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        wave[(time >= rise) & (time < fall)] = VDD
    return wave


def chain(words):
    """A run of the ideal divider: every stage edge is the one before it plus a delay,
    and each FB cycle holds 16 + word input cycles."""
    counts = divider.BASE + np.asarray(words)
    launches = 8 + np.concatenate(([0], np.cumsum(counts)))
    clock = np.arange(launches[-1] + 40) * PERIOD + START
    stages, edge = [], clock[launches]
    for delay in DELAYS:
        edge = edge + delay
        stages.append(edge)
    return clock, stages


def table(words, pins=None, lag=WORD_LAG):
    """Probe table of a run that divides by 16 + words while the pins show pins, each word
    lag after the falling FB edge that closes the cycle before its own."""
    pins = words if pins is None else pins
    clock, stages = chain(words)
    time = np.arange(0.0, clock[-1], STEP)
    fb = stages[-1]
    data = {"time": time,
            "v(ckp)": square(time, clock),
            "v(ckn)": VDD - square(time, clock),
            "v(xd.q0p)": square(time, stages[0]),
            "v(xd.q0n)": VDD - square(time, stages[0]),
            "v(fb)": square(time, fb),
            "i(vdiv)": np.full(time.size, -3e-3)}
    for index, name in enumerate(("ck1", "ck2", "ck3")):
        data[f"v(xd.{name})"] = square(time, stages[index + 1])
    # modin of the first cell is high over READ after each FB edge; the other cells never read
    mod1 = np.zeros_like(time)
    for edge in fb:
        mod1[(time >= edge + READ[0] - PERIOD / 2) & (time < edge + READ[1] + PERIOD / 2)] = VDD
    data["v(xd.mod1)"] = mod1
    data["v(xd.mod2)"] = data["v(xd.mod3)"] = np.zeros_like(time)
    # word k stands from the falling edge that closes FB cycle k - 1
    changes = np.concatenate(([0.0], fb[:-1] + np.diff(fb) / 2 + lag))
    for bit in range(divider.BITS):
        level = np.zeros_like(time)
        for change, word in zip(changes, list(pins) + [pins[-1]]):
            level[time >= change] = VDD * ((word >> bit) & 1)
        data[f"v(p{bit})"] = level
    return data


# ---------------------------------------------------------------- state table

def test_state_file_steps_and_holds():
    lines = divider.state_file([13, 2]).splitlines()
    assert lines == ["0 1s 1s 0s 1s -> 1", "1 0s 0s 1s 0s -> 1"]


def test_state_file_rejects_a_wide_word():
    with pytest.raises(ValueError):
        divider.state_file([3, 16])


# ---------------------------------------------------------------- tracing

def test_launch_finds_the_input_edge():
    words, counts = case()
    clock, stages = chain(words)
    index, times = divider.launch([clock, *stages[:-1]], stages[-1])
    assert np.diff(index).tolist() == counts.tolist()
    assert np.allclose(stages[-1] - times, sum(DELAYS))


def test_launch_needs_an_earlier_edge():
    with pytest.raises(MeasurementError):
        divider.launch([np.array([1.0, 2.0]), np.array([1.5, 2.5])], np.array([1.2]))


def test_reads_are_timed_from_the_opening_edge():
    fb = np.array([10.0, 20.0, 30.0])
    assert divider.reads([5.0, 12.0, 19.0, 23.0], fb).tolist() == [2.0, 9.0, 3.0]


def test_edges_while_high_reads_before_the_edge():
    time = np.array([0.0, 1.0, 1.0, 3.0])
    wave = np.array([0.0, 0.0, 1.0, 1.0])
    assert divider.edges_while_high([0.5, 1.5, 2.5], time, wave, 0.5, before=0.6).tolist() == [2.5]


# ---------------------------------------------------------------- words

def test_words_at_edges():
    time = np.array([0.0, 1.0, 1.01, 2.0])
    bits = [np.array([VDD, VDD, 0, 0]), np.zeros(4), np.array([0, 0, VDD, VDD]), np.full(4, VDD)]
    assert divider.words_at(time, bits, [0.5, 1.5], VDD).tolist() == [9, 3]


def test_word_between_levels_raises():
    time = np.array([0.0, 1.0])
    bits = [np.full(2, VDD / 2), np.zeros(2), np.zeros(2), np.zeros(2)]
    with pytest.raises(MeasurementError):
        divider.words_at(time, bits, [0.5], VDD)


# ---------------------------------------------------------------- whole run

def test_analyse_counts_latency_and_windows():
    words, counts = case()
    result = divider.analyse(table(words), VDD, START)
    assert result.counts.tolist() == counts.tolist()
    assert result.words.tolist() == words.tolist()
    assert result.counts_ok == words.size
    assert np.allclose(result.latency, sum(DELAYS), atol=STEP)
    assert np.allclose(result.fb_high, np.diff(result.fb_rise) / 2, atol=2 * STEP)
    assert READ[0] - PERIOD <= result.reads[0].min() and result.reads[0].max() <= READ[1] + PERIOD
    assert result.reads[1].size == 0
    assert result.power == pytest.approx(3e-3 * VDD, rel=1e-6)


def test_analyse_takes_a_word_that_lands_after_the_rising_edge():
    # FB is low for half a cycle (about 4 ns here); a word 0.2 ns later than that lands
    # after the next rising edge and still belongs to the cycle that edge opens
    words, counts = case()
    lag = 0.5 * (divider.BASE + words.min()) * PERIOD + 0.2e-9
    result = divider.analyse(table(words, lag=lag), VDD, START)
    assert result.words.tolist() == words.tolist()
    assert result.counts_ok == words.size


def test_analyse_sees_a_wrong_count():
    words, _ = case()
    pins = words.copy()
    pins[2] -= 1
    result = divider.analyse(table(words, pins), VDD, START)
    assert result.counts_ok == words.size - 1
    assert result.expected.tolist()[2] == result.counts.tolist()[2] - 1


def test_analyse_flags_a_pin_between_levels():
    words, _ = case()
    data = table(words)
    data["v(p2)"] = np.full(data["time"].size, VDD / 2)
    with pytest.raises(MeasurementError):
        divider.analyse(data, VDD, START)


def test_analyse_needs_fb_edges():
    words, _ = case()
    data = table(words)
    data["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError):
        divider.analyse(data, VDD, START)
