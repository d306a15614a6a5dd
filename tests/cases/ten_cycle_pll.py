#!/usr/bin/env python3
# ============================================================================
# ten_cycle_pll.py  event-driven charge-pump loop for ten-cycle cases
# ============================================================================
"""Writes the ten_cycle_<case>.csv files next to this script.

The loop is solved exactly between events: a tristate detector, a pump with a
constant bleed, the third-order filter, a linear oscillator and a MASH 1-1
divider at N = 29.44. After it settles the reference steps, and the ten cycles
that follow are written out.
"""
import sys
from pathlib import Path

import numpy as np
from scipy.linalg import expm

HERE = Path(__file__).resolve().parent

# ---------------------------------------------------------------- loop values
REFERENCE_PERIOD = 8e-9
PUMP_CURRENT     = 100e-6
BLEED_CURRENT    = 5e-6
KVCO             = 140e6
CENTRE_VOLTAGE   = 0.6
R1, C1, C2       = 12e3, 60e-12, 0.6e-12
R3, C3           = 14e3, 1.1e-12
INTEGER_RATIO    = 29
FRACTION_WORD    = 461373          # 0.44 of 2^20
ACCUMULATOR      = 1 << 20
DIVIDER_DELAY    = 140e-12
PUMP_SAMPLE_LEAD = 50e-12
PUMP_SAMPLE_LAG  = 300e-12
SETTLE_CYCLES    = 400
OFFSET_CYCLES    = 200
CYCLES           = 10

CENTRE_FREQUENCY = (INTEGER_RATIO + FRACTION_WORD / ACCUMULATOR) / REFERENCE_PERIOD

CASES = {
    "working":   {"step": 1e-9,  "pump_sign": 1,  "late_word": False, "kvco_sign": 1},
    "swapped":   {"step": 1e-9,  "pump_sign": -1, "late_word": False, "kvco_sign": 1},
    "negative":  {"step": -1e-9, "pump_sign": 1,  "late_word": False, "kvco_sign": 1},
    "late_word": {"step": 1e-9,  "pump_sign": 1,  "late_word": True,  "kvco_sign": 1},
    "growing":   {"step": 1e-9,  "pump_sign": 1,  "late_word": False, "kvco_sign": -1},
}

DESCRIPTIONS = {
    "working":   "working loop, +1 ns reference step",
    "swapped":   "UP and DN swapped from the step on, +1 ns reference step",
    "negative":  "working loop, -1 ns reference step",
    "late_word": "divider reads the word of the next FB edge, +1 ns reference step",
    "growing":   "oscillator slope reversed from the step on, +1 ns reference step",
}

PREDICTION_POINTS = 64

V1, VP, VC, PHASE, ONE = range(5)


# ---------------------------------------------------------------- modulator

def mash_words(count):
    """P = N_int - 16 + y for count successive FB edges, y from -1 to +2."""
    first = second = previous_carry = 0
    words = []
    for _ in range(count):
        first += FRACTION_WORD
        carry1, first = divmod(first, ACCUMULATOR)
        second += first
        carry2, second = divmod(second, ACCUMULATOR)
        words.append(INTEGER_RATIO - 16 + carry1 + carry2 - previous_carry)
        previous_carry = carry2
    return words


# ---------------------------------------------------------------- state equations

def system_matrix(current, kvco_sign=1):
    """d/dt of [V(C1), V(pump), VCTRL, VCO phase in cycles, 1] for a pump current. A
    reversed slope keeps the frequency at the centre voltage."""
    matrix = np.zeros((5, 5))
    matrix[V1, V1], matrix[V1, VP] = -1 / (R1 * C1), 1 / (R1 * C1)
    matrix[VP, V1] = 1 / (R1 * C2)
    matrix[VP, VP] = -(1 / R1 + 1 / R3) / C2
    matrix[VP, VC] = 1 / (R3 * C2)
    matrix[VP, ONE] = current / C2
    matrix[VC, VP], matrix[VC, VC] = 1 / (R3 * C3), -1 / (R3 * C3)
    matrix[PHASE, VC] = kvco_sign * KVCO
    matrix[PHASE, ONE] = CENTRE_FREQUENCY - kvco_sign * KVCO * CENTRE_VOLTAGE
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

def simulate(step, pump_sign, late_word, kvco_sign):
    """Edge times, words, VCTRL and pump-node samples of the ten cycles after the step."""
    fb_count = SETTLE_CYCLES + CYCLES + 2
    words = mash_words(fb_count + 2)

    # a positive step moves REF earlier, so REF leads FB by more than the lock offset
    def reference_edge(index):
        shift = step if index >= SETTLE_CYCLES else 0.0
        return 1e-9 + index * REFERENCE_PERIOD - shift

    swap_from = reference_edge(SETTLE_CYCLES) - REFERENCE_PERIOD / 2
    record_from = reference_edge(SETTLE_CYCLES - 2)

    # start near lock, REF leading FB by the bleed offset
    lead = BLEED_CURRENT * REFERENCE_PERIOD / PUMP_CURRENT
    state = np.array([CENTRE_VOLTAGE] * 3 + [-(1e-9 + lead - DIVIDER_DELAY) * CENTRE_FREQUENCY, 1.0])
    time = 0.0
    current = -BLEED_CURRENT
    slope = 1
    detector = 0
    target = 0.0
    next_reference = 0
    pending_fb = None
    ref_edges, fb_edges, fb_words, vco_edges, segments = [], [], [], [], []

    while len(fb_edges) < fb_count:
        matrix = system_matrix(current, slope)
        events = {"ref": reference_edge(next_reference),
                  "fb": pending_fb if pending_fb is not None else np.inf}
        kind = min(events, key=events.get)
        ahead = propagate(matrix, state, events[kind] - time)

        # vco edges, one at a time while recording, and the divider output
        recording = events[kind] >= record_from
        edge = np.floor(state[PHASE]) + 1 if recording else target
        if ahead[PHASE] >= edge:
            duration = phase_crossing(matrix, state, edge, events[kind] - time)
            time += duration
            state = propagate(matrix, state, duration)
            state[PHASE] = edge
            if time >= record_from:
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
            else:
                fb_edges.append(time)
                fb_words.append(words[len(fb_words)])
                detector = 0 if detector == 1 else -1
                pending_fb = None
            sign = pump_sign if time >= swap_from else 1
            current = sign * detector * PUMP_CURRENT - BLEED_CURRENT
            slope = kvco_sign if time >= swap_from else 1

        if time >= record_from - REFERENCE_PERIOD:
            segments.append((time, state.copy(), current, slope))

    # state at any time of the record
    starts = np.array([segment[0] for segment in segments])

    def node(times, which):
        values = []
        for moment in times:
            begin, known, flowing, sign = segments[int(np.searchsorted(starts, moment, side="right")) - 1]
            values.append(propagate(system_matrix(flowing, sign), known, moment - begin)[which])
        return np.array(values)

    ref_edges, fb_edges = np.array(ref_edges), np.array(fb_edges)
    settled = slice(SETTLE_CYCLES - OFFSET_CYCLES, SETTLE_CYCLES)
    lock_offset = float(np.mean(fb_edges[settled] - ref_edges[settled]))

    # ten cycles: FB edges paired with REF edges SETTLE_CYCLES onward
    window = slice(SETTLE_CYCLES, SETTLE_CYCLES + CYCLES + 1)
    fb_record = fb_edges[window]
    ref_record = ref_edges[SETTLE_CYCLES - 1:SETTLE_CYCLES + CYCLES + 2]
    vco = np.array(vco_edges)
    vctrl_time = ref_record[:-1] + REFERENCE_PERIOD / 2

    # pump node just outside each pulse
    pulse_start = np.minimum(fb_record, ref_edges[window]) - PUMP_SAMPLE_LEAD
    pulse_end = np.maximum(fb_record, ref_edges[window]) + PUMP_SAMPLE_LAG
    pump_time = np.sort(np.concatenate((pulse_start, pulse_end)))

    # frequency that the design's slope predicts from the mean VCTRL of each cycle
    predicted = []
    for low, high in zip(fb_record[:-1], fb_record[1:]):
        times = np.linspace(low, high, PREDICTION_POINTS)
        predicted.append(CENTRE_FREQUENCY + KVCO * (np.trapezoid(node(times, VC), times) / (high - low) - CENTRE_VOLTAGE))

    return {
        "ref": ref_record,
        "fb": fb_record,
        "word": np.array(fb_words)[window],
        "vco": vco[vco <= fb_record[-1] + 0.5e-9],
        "vctrl_time": vctrl_time,
        "vctrl": node(vctrl_time, VC),
        "pump_time": pump_time,
        "pump": node(pump_time, VP),
        "lock_offset": lock_offset,
        "frequency_time": fb_record[:-1],
        "frequency": np.array(predicted),
    }


# ---------------------------------------------------------------- files

def case_text(name):
    result = simulate(**CASES[name])
    lines = [f"# generated by ten_cycle_pll.py: {DESCRIPTIONS[name]}",
             "signal,time_s,value",
             f"lock_offset,,{result['lock_offset']!r}"]
    lines += [f"ref,{float(time)!r}," for time in result["ref"]]
    lines += [f"fb,{float(time)!r},{int(word)}" for time, word in zip(result["fb"], result["word"])]
    lines += [f"vco,{float(time)!r}," for time in result["vco"]]
    lines += [f"vctrl,{float(time)!r},{float(value)!r}" for time, value in zip(result["vctrl_time"], result["vctrl"])]
    lines += [f"pump,{float(time)!r},{float(value)!r}" for time, value in zip(result["pump_time"], result["pump"])]
    lines += [f"frequency,{float(time)!r},{float(value)!r}"
              for time, value in zip(result["frequency_time"], result["frequency"])]
    return "\n".join(lines) + "\n"


def main():
    for name in CASES:
        (HERE / f"ten_cycle_{name}.csv").write_text(case_text(name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
