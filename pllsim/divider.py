# ============================================================================
# divider.py  transistor runs of the divider chain
# ============================================================================
"""Transistor runs of spice/divider.sp on the corner's leaf netlist, with P
stepping through a word sequence on the falling FB edges as the modulator
steps it, and the counts, latency and read times drawn from them.

Times are in seconds, frequencies in Hz and power in watts. A run that fails,
or a waveform that does not give a figure, raises rather than return a default.
"""
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, ngspice
from .measure import MeasurementError

SPICE    = ngspice.ROOT / "spice" / "divider.sp"
STDCELL  = ngspice.STDCELL
BASE     = 16
BITS     = 4

# ---------------------------------------------------------------- bench settings
FREQUENCY   = 3.6e9
STEPS       = 50          # time steps a cycle
EDGE        = 20e-12      # edges of the word sources
LINE_SWING  = 0.385       # amplitude of a line node at the tap over VDD (0.44 V of 1.14 V at slow, whole loop)
WORD_R      = 1e3         # source resistance ahead of the word buffers
CLOCK_START = 1e-9        # supplies ramp over RAMP, the clock starts after them
RAMP        = 0.5e-9
SETTLE      = 8e-9        # bias, first FB cycles; the word sequence starts here
LEAD        = 2           # FB cycles after SETTLE that are not counted
DELAY       = 0.3e-9      # word change after the falling FB edge
FB_LOAD     = 15e-15      # wire of the FB net to the PFD; a kit inverter is its gate load
CLOCK_LOAD  = 15e-15      # wire of each clock line from the oscillator's buffer
CYCLE_GUESS = 31 / 3.3e9  # longest FB cycle, to size the run
FIT_WORDS   = (13, 11, 15, 12)
TOP         = 4.0e9       # highest band at the top of the window
WORD_DELAYS = (0.3e-9, 1e-9, 2e-9)
TOP_WORDS   = (13, 15, 12)
SAMPLE      = 5e-12       # a flip-flop input is read this long before its clock edge


@dataclass
class Result:
    """Figures of one run. Cycle n runs from FB rising edge n to n + 1."""
    counts: np.ndarray           # input cycles in each FB cycle
    words: np.ndarray            # P at the rising edge that opens each cycle
    latency: np.ndarray          # input edge to FB rising edge, each counted edge (s)
    fb_rise: np.ndarray          # counted FB rising edges (s)
    fb_high: np.ndarray          # FB high time of each counted cycle (s)
    reads: dict = field(default_factory=dict)   # cell: read times after the opening FB edge (s)
    power: float = 0.0           # mean divider supply power over the counted cycles (W)
    cpu: float = 0.0             # CPU time of the simulator (s)

    @property
    def expected(self):
        return BASE + self.words

    @property
    def counts_ok(self):
        return int(np.count_nonzero(self.counts == self.expected))


@dataclass
class Fit:
    """The divider as the loop model needs it."""
    latency: float               # mean input edge to FB edge (s)
    latency_spread: float        # peak-to-peak over the run (s)
    counts_ok: int
    cycles: int
    cpu: float


# ---------------------------------------------------------------- deck

def state_file(words):
    """d_state table: state k drives word k on p3..p0 and steps to k + 1 on each
    clock; the last state holds."""
    lines = []
    for index, word in enumerate(words):
        if not 0 <= word < 2 ** BITS:
            raise ValueError(f"word {word} is outside 0-{2 ** BITS - 1}")
        bits = " ".join(f"{(word >> bit) & 1}s" for bit in reversed(range(BITS)))
        lines.append(f"{index} {bits} -> {min(index + 1, len(words) - 1)}")
    return "\n".join(lines) + "\n"


def bench(vdd, frequency, delay, table):
    """Sources, tap buffers, word path and loads around one divider (xd)."""
    lines = [
        f"vdiv vdd_div 0 pwl(0 0 {RAMP} {vdd})",
        f"vbench vdd_bench 0 pwl(0 0 {RAMP} {vdd})",
        # clock: the line's two nodes at the divider tap as sinusoids, each through the
        # oscillator's divider tap buffer (rtw_dbuf)
        f"vclka sa 0 sin({vdd / 2:.6g} {LINE_SWING * vdd:.6g} {frequency:.6g} {CLOCK_START})",
        f"vclkb sb 0 sin({vdd / 2:.6g} {LINE_SWING * vdd:.6g} {frequency:.6g} {CLOCK_START} 0 180)",
        "xbufa sa ckp vdd_bench 0 rtw_dbuf",
        "xbufb sb ckn vdd_bench 0 rtw_dbuf",
        "xd ckp ckn p3 p2 p1 p0 fb vdd_div 0 divider",
        # FB drives a kit gate, as the PFD's input stage, and a short wire
        "xfbload fbx fb vdd_bench 0 sg13g2_inv_1",
        f"xwfb fb 0 cparasitic C={FB_LOAD:.3g}",
        f"xwckp ckp 0 cparasitic C={CLOCK_LOAD:.3g}",
        f"xwckn ckn 0 cparasitic C={CLOCK_LOAD:.3g}",
        # word sequence: steps on each falling FB edge once armed at SETTLE
        f"varm arm 0 pwl(0 0 {SETTLE:.6g} 0 {SETTLE + EDGE:.6g} {vdd})",
        f"afb [fb arm] [dfb darm] fb_bridge",
        f".model fb_bridge adc_bridge(in_low={0.45 * vdd:.4g} in_high={0.55 * vdd:.4g} "
        "rise_delay=1e-12 fall_delay=1e-12)",
        "afall dfb dfbn fb_inverter",
        ".model fb_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        "aclk [dfbn darm] dclk fb_and",
        ".model fb_and d_and(rise_delay=1e-12 fall_delay=1e-12)",
        "awords null dclk null [dp3 dp2 dp1 dp0] words",
        f".model words d_state(clk_delay={delay:.6g} reset_delay=1e-12 state_file=\"{table}\")",
        "adrive [dp3 dp2 dp1 dp0] [wp3 wp2 wp1 wp0] word_dac",
        f".model word_dac dac_bridge(out_low=0 out_high={vdd} t_rise={EDGE} t_fall={EDGE})",
    ]
    for bit in range(BITS):
        lines += [f"rword{bit} wp{bit} wb{bit} {WORD_R}",
                  f"xword{bit} p{bit} wb{bit} vdd_bench 0 sg13g2_buf_1"]
    return lines


PROBES = ["v(ckp)", "v(ckn)", "v(fb)", "v(p3)", "v(p2)", "v(p1)", "v(p0)",
          "v(xd.q0p)", "v(xd.q0n)", "v(xd.ck1)", "v(xd.ck2)", "v(xd.ck3)",
          "v(xd.mod1)", "v(xd.mod2)", "v(xd.mod3)", "i(vdiv)"]


def deck(title, circuit, stop, step, data):
    return ngspice.deck(title, circuit, ngspice.transient(PROBES, step, stop, data, uic=True),
                        includes=(STDCELL, SPICE))


# ---------------------------------------------------------------- measurements

def words_at(time, bits, edges, vdd):
    """P at each edge, from the pin waveforms bits (P3 first). A pin that sits
    between 25 and 75 % of the supply at an edge raises."""
    edges = np.asarray(edges, dtype=float)
    words = np.zeros(edges.size, dtype=int)
    for bit, wave in zip(reversed(range(BITS)), bits):
        level = np.interp(edges, time, wave) / vdd
        if np.any((level > 0.25) & (level < 0.75)):
            raise MeasurementError(f"p{bit} is between levels at an FB edge")
        words += (level >= 0.5).astype(int) << bit
    return words


def latest_before(edges, times):
    """Index of the last edge before each time; a time with no edge before it raises."""
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(edges, np.asarray(times, dtype=float), side="left") - 1
    if np.any(index < 0):
        raise MeasurementError("an edge has no earlier edge in the chain")
    return index


def launch(chain, fb_edges):
    """Index in chain[0] of the input edge that launched each FB edge, traced back
    through the rising edges of every stage (chain: input first, FB stage last)."""
    times = np.asarray(fb_edges, dtype=float)
    for edges in reversed(chain):
        index = latest_before(edges, times)
        times = np.asarray(edges, dtype=float)[index]
    return index, times


def reads(read_edges, fb_edges):
    """Time of each read after the FB rising edge that opens its cycle; reads
    before the first FB edge are dropped."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    read_edges = np.asarray(read_edges, dtype=float)
    read_edges = read_edges[read_edges >= fb_edges[0]]
    opening = np.searchsorted(fb_edges, read_edges, side="right") - 1
    return read_edges - fb_edges[opening]


def edges_while_high(edges, time, wave, level, before=0.0):
    """The edges at which wave, taken before seconds ahead of each, is above level."""
    edges = np.asarray(edges, dtype=float)
    return edges[np.interp(edges - before, time, wave) > level]


def analyse(table, vdd, start):
    """Counts, words, latency, FB high times and read windows of a run."""
    time = table["time"]
    half = vdd / 2

    def rise(name):
        return measure.crossings(time, table[name], half, "rising")

    clock = measure.crossings(time, table["v(ckp)"] - table["v(ckn)"], 0.0, "rising")
    q0 = measure.crossings(time, table["v(xd.q0p)"] - table["v(xd.q0n)"], 0.0, "rising")
    ck = [rise("v(xd.ck1)"), rise("v(xd.ck2)"), rise("v(xd.ck3)")]
    fb = rise("v(fb)")
    fall = measure.crossings(time, table["v(fb)"], half, "falling")
    fb = fb[fb > start]
    if fb.size < 3:
        raise MeasurementError(f"{fb.size} FB rising edges after {start:.3g} s, at least 3 are needed")

    index, _ = launch([clock, q0, *ck], fb)
    counts = np.diff(index)
    latency = fb - clock[index]

    after = np.searchsorted(fall, fb[:-1], side="right")
    if np.any(after >= fall.size) or np.any(fall[after] > fb[1:]):
        raise MeasurementError("an FB cycle has no falling edge")
    fb_high = fall[after] - fb[:-1]
    # A cycle's word is the one that stands at its own falling FB edge: the next word comes
    # after that edge, and may land after the next rising edge when FB is low for a short time.
    words = words_at(time, [table[f"v(p{bit})"] for bit in reversed(range(BITS))], fall[after], vdd)

    # cell 0 reads p0 when it samples modin; cells 1-3 when modout and out are high
    windows = {0: reads(edges_while_high(clock, time, table["v(xd.mod1)"], half, SAMPLE), fb)}
    outs = ["v(xd.ck2)", "v(xd.ck3)", "v(fb)"]
    for cell in (1, 2, 3):
        edges = edges_while_high(ck[cell - 1], time, table[f"v(xd.mod{cell})"], half, SAMPLE)
        edges = edges_while_high(edges, time, table[outs[cell - 1]], half, SAMPLE)
        windows[cell] = reads(edges, fb)

    power = measure.mean_power(time, -table["i(vdiv)"], vdd, fb[0], fb[-1])
    return Result(counts, words, latency, fb, fb_high, windows, power)


# ---------------------------------------------------------------- runs

def run(words, folder, vdd=None, frequency=FREQUENCY, delay=DELAY, name="divider", minutes=30):
    """Clock the divider at frequency, with P stepping through words on each falling
    FB edge from SETTLE on, delay after the edge. words[0] stands from the start,
    and the first LEAD cycles after SETTLE are not counted."""
    vdd = ngspice.vdd() if vdd is None else vdd
    words = [int(word) for word in words]
    if len(words) < 2:
        raise ValueError("at least two words are needed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = f"{name}.states"
    (folder / table).write_text(state_file([words[0]] * LEAD + words))
    stop = SETTLE + (len(words) + LEAD + 1.5) * CYCLE_GUESS * FREQUENCY / frequency
    step = 1.0 / (STEPS * frequency)
    data = f"{name}.dat"

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.run(deck(name, bench(vdd, frequency, delay, table), stop, step, data), folder, name, minutes)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    result = analyse(ngspice.read_table(folder / data), vdd, SETTLE)
    if result.counts.size <= LEAD:
        raise MeasurementError(f"{result.counts.size} FB cycles in the run, more than {LEAD} are needed")
    result.counts, result.words = result.counts[LEAD:], result.words[LEAD:]
    result.latency, result.fb_rise, result.fb_high = result.latency[LEAD:], result.fb_rise[LEAD:], result.fb_high[LEAD:]
    result.cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result


def fit(folder, vdd=None, frequency=FREQUENCY, words=FIT_WORDS):
    """Latency and count check of the divider at the corner, for the loop model."""
    result = run(words, folder, vdd, frequency, name="divider_fit")
    if result.counts_ok != result.counts.size:
        raise MeasurementError(f"divider counts {result.counts.tolist()} against {result.expected.tolist()}")
    return Fit(float(np.mean(result.latency)), float(np.ptp(result.latency)), result.counts_ok,
               int(result.counts.size), result.cpu)

