#!/usr/bin/env python3
# ============================================================================
# ten_cycle_pll.py  event-driven charge-pump loop for ten-cycle cases
# ============================================================================
"""Writes the ten_cycle_<case>.csv files next to this script.

The loop is solved exactly between events: a tristate detector, a pump with a
constant bleed, the third-order filter, a linear oscillator and the divider fed
by the bench's own modulator words at N = 28.8 with dither. After it settles the
reference steps 1 ns earlier and, five cycles later, 2 ns later, and the ten
cycles that follow the first step are written out.
"""
import sys
from pathlib import Path

import numpy as np
from scipy.linalg import expm

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from pllsim.model import FRACTION_BITS, mash_words  # noqa: E402

# ---------------------------------------------------------------- loop values
REFERENCE_PERIOD = 8e-9
PUMP_CURRENT     = 100e-6
BLEED_CURRENT    = 5e-6
KVCO             = 140e6
CENTRE_VOLTAGE   = 0.6
R1, C1, C2       = 12e3, 60e-12, 0.6e-12
R3, C3           = 14e3, 1.1e-12
INTEGER_RATIO    = 28
FRACTION_WORD    = 838861
DITHER           = 1
DIVIDER_DELAY    = 140e-12
FIRST_STEP       = 1e-9             # REF earlier
SECOND_STEP      = -2e-9            # REF later, SECOND_AFTER cycles on
SECOND_AFTER     = 5
SAMPLE_STEP      = 100e-12          # VCTRL record
SAMPLE_MARGIN    = 6e-9
SETTLE_CYCLES    = 400
OFFSET_CYCLES    = 200
CYCLES           = 10
STUCK_HIGH       = 33e6

RATIO = INTEGER_RATIO + (FRACTION_WORD + 0.5 * DITHER) / (1 << FRACTION_BITS)
CENTRE_FREQUENCY = RATIO / REFERENCE_PERIOD

CASES = {
    "working":     {},
    "swapped":     {"pump_sign": -1},
    "source_only": {"source_only": True},
    "late_word":   {"late_word": True},
    "growing":     {"kvco_sign": -1},
    "stuck_high":  {"stuck": STUCK_HIGH},
    "stuck_lock":  {"stuck": 0.0},
}

DESCRIPTIONS = {
    "working":     "working loop",
    "swapped":     "UP and DN swapped from the first step on",
    "source_only": "pump that only sources from the first step on",
    "late_word":   "divider reads the word of the next FB edge",
    "growing":     "oscillator slope reversed from the first step on",
    "stuck_high":  "oscillator stuck 33 MHz above lock from two cycles before the first step",
    "stuck_lock":  "oscillator stuck at lock from two cycles before the first step",
}

PREDICTION_POINTS = 64

V1, VP, VC, PHASE, ONE = range(5)


# ---------------------------------------------------------------- state equations

def system_matrix(current, slope=1.0, centre=CENTRE_FREQUENCY):
    """d/dt of [V(C1), V(pump), VCTRL, VCO phase in cycles, 1] for a pump current. slope
    scales the oscillator's gain, and centre is its frequency at the centre voltage."""
    matrix = np.zeros((5, 5))
    matrix[V1, V1], matrix[V1, VP] = -1 / (R1 * C1), 1 / (R1 * C1)
    matrix[VP, V1] = 1 / (R1 * C2)
    matrix[VP, VP] = -(1 / R1 + 1 / R3) / C2
    matrix[VP, VC] = 1 / (R3 * C2)
    matrix[VP, ONE] = current / C2
    matrix[VC, VP], matrix[VC, VC] = 1 / (R3 * C3), -1 / (R3 * C3)
    matrix[PHASE, VC] = slope * KVCO
    matrix[PHASE, ONE] = centre - slope * KVCO * CENTRE_VOLTAGE
    return matrix


def propagate(matrix, state, duration):
    return expm(matrix * duration) @ state


def phase_crossing(matrix, state, target, limit):
    """Time within (0, limit] at which the phase reaches target, by Newton steps."""
    duration = min(limit, (target - state[PHASE]) / (matrix @ state)[PHASE])
    for _ in range(50):
        now = propagate(matrix, state, duration)
        step = (target - now[PHASE]) / (matrix @ now)[PHASE]
        duration = min(limit, max(0.0, duration + step))
        if abs(step) < 1e-19:
            return duration
    raise RuntimeError("phase crossing did not converge")


# ---------------------------------------------------------------- loop

def simulate(pump_sign=1, source_only=False, late_word=False, kvco_sign=1, stuck=None):
    """Edge times, words, VCTRL samples and predictions of the ten cycles after the first step."""
    fb_count = SETTLE_CYCLES + CYCLES + 2
    words = mash_words(INTEGER_RATIO, FRACTION_WORD, DITHER, fb_count + 2)

    # a positive step moves REF earlier, so REF leads FB by more than the lock offset
    def reference_edge(index):
        shift = FIRST_STEP if index >= SETTLE_CYCLES else 0.0
        shift += SECOND_STEP if index >= SETTLE_CYCLES + SECOND_AFTER else 0.0
        return 1e-9 + index * REFERENCE_PERIOD - shift

    fault_from = reference_edge(SETTLE_CYCLES) - REFERENCE_PERIOD / 2
    record_from = reference_edge(SETTLE_CYCLES - 2)
    stuck_from = record_from - REFERENCE_PERIOD / 2

    def oscillator(time):
        if stuck is not None and time >= stuck_from:
            return 0.0, CENTRE_FREQUENCY + stuck
        return (kvco_sign if time >= fault_from else 1), CENTRE_FREQUENCY

    # start near lock, REF leading FB by the bleed offset
    lead = BLEED_CURRENT * REFERENCE_PERIOD / PUMP_CURRENT
    state = np.array([CENTRE_VOLTAGE] * 3 + [-(1e-9 + lead - DIVIDER_DELAY) * CENTRE_FREQUENCY, 1.0])
    time = 0.0
    current = -BLEED_CURRENT
    slope, centre = oscillator(time)
    detector = 0
    target = 0.0
    next_reference = 0
    pending_fb = None
    ref_edges, fb_edges, fb_words, vco_edges, segments = [], [], [], [], []

    while len(fb_edges) < fb_count:
        matrix = system_matrix(current, slope, centre)
        events = {"ref": reference_edge(next_reference),
                  "fb": pending_fb if pending_fb is not None else np.inf,
                  "stuck": stuck_from if stuck is not None and time < stuck_from else np.inf}
        kind = min(events, key=events.get)
        ahead = propagate(matrix, state, events[kind] - time)

        # vco edges, one at a time while recording, and the divider output
        recording = events[kind] >= record_from - REFERENCE_PERIOD
        edge = np.floor(state[PHASE]) + 1 if recording else target
        if ahead[PHASE] >= edge:
            duration = phase_crossing(matrix, state, edge, events[kind] - time)
            time += duration
            state = propagate(matrix, state, duration)
            state[PHASE] = edge
            if time >= record_from - REFERENCE_PERIOD:
                vco_edges.append(time)
            if edge >= target:
                index = len(fb_edges)
                target += 16 + words[index + 1 if late_word else index]
                pending_fb = time + DIVIDER_DELAY
        else:
            time, state = events[kind], ahead
            if kind == "ref":
                ref_edges.append(time)
                detector = 0 if detector == -1 else 1
                next_reference += 1
            elif kind == "fb":
                fb_edges.append(time)
                fb_words.append(words[len(fb_words)])
                detector = 0 if detector == 1 else -1
                pending_fb = None
            faulty = time >= fault_from
            sign = pump_sign if faulty else 1
            pumping = detector if not (faulty and source_only) else max(detector, 0)
            current = sign * pumping * PUMP_CURRENT - BLEED_CURRENT
            slope, centre = oscillator(time)

        if time >= record_from - 2 * REFERENCE_PERIOD:
            segments.append((time, state.copy(), current, slope, centre))

    # state at any time of the record
    starts = np.array([segment[0] for segment in segments])

    def node(times, which):
        values = []
        for moment in times:
            begin, known, flowing, gain, middle = segments[int(np.searchsorted(starts, moment, side="right")) - 1]
            values.append(propagate(system_matrix(flowing, gain, middle), known, moment - begin)[which])
        return np.array(values)

    ref_edges, fb_edges = np.array(ref_edges), np.array(fb_edges)
    settled = slice(SETTLE_CYCLES - OFFSET_CYCLES, SETTLE_CYCLES - 2)
    lock_offset = float(np.mean(fb_edges[settled] - ref_edges[settled]))

    # ten cycles: FB edges paired with REF edges SETTLE_CYCLES onward
    window = slice(SETTLE_CYCLES, SETTLE_CYCLES + CYCLES + 1)
    fb_record = fb_edges[window]
    ref_record = ref_edges[SETTLE_CYCLES - 1:SETTLE_CYCLES + CYCLES + 2]
    vco = np.array(vco_edges)
    vctrl_time = np.arange(fb_record[0] - SAMPLE_MARGIN, fb_record[-1] + SAMPLE_MARGIN, SAMPLE_STEP)

    # VCO over the FB cycle before the first step
    before = fb_edges[SETTLE_CYCLES - 2:SETTLE_CYCLES]
    inside = np.count_nonzero((vco > before[0]) & (vco <= before[1]))
    start_frequency = inside / (before[1] - before[0])

    # frequency that the design's slope predicts from the mean VCTRL of each cycle
    predicted = []
    for low, high in zip(fb_record[:-1], fb_record[1:]):
        times = np.linspace(low, high, PREDICTION_POINTS)
        predicted.append(CENTRE_FREQUENCY + KVCO * (np.trapezoid(node(times, VC), times) / (high - low) - CENTRE_VOLTAGE))

    return {
        "ref": ref_record,
        "fb": fb_record,
        "word": np.array(fb_words)[window],
        "vco": vco[(vco >= before[0] - 0.5e-9) & (vco <= fb_record[-1] + 0.5e-9)],
        "vctrl_time": vctrl_time,
        "vctrl": node(vctrl_time, VC),
        "lock_offset": lock_offset,
        "start": start_frequency,
        "frequency_time": fb_record[:-1],
        "frequency": np.array(predicted),
    }


# ---------------------------------------------------------------- files

def case_text(name):
    result = simulate(**CASES[name])
    lines = [f"# generated by ten_cycle_pll.py: {DESCRIPTIONS[name]}",
             "signal,time_s,value",
             f"lock_offset,,{result['lock_offset']!r}",
             f"start,,{float(result['start'])!r}"]
    lines += [f"ref,{float(time)!r}," for time in result["ref"]]
    lines += [f"fb,{float(time)!r},{int(word)}" for time, word in zip(result["fb"], result["word"])]
    lines += [f"vco,{float(time)!r}," for time in result["vco"]]
    lines += [f"vctrl,{float(time)!r},{float(value)!r}" for time, value in zip(result["vctrl_time"], result["vctrl"])]
    lines += [f"frequency,{float(time)!r},{float(value)!r}"
              for time, value in zip(result["frequency_time"], result["frequency"])]
    return "\n".join(lines) + "\n"


def main():
    for name in CASES:
        (HERE / f"ten_cycle_{name}.csv").write_text(case_text(name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
