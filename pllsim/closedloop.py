# ============================================================================
# closedloop.py  ten reference cycles of the whole loop on transistors
# ============================================================================
"""The whole analog loop (spice/pll_analog.sp) on the corner's transistor leaves, with the
modulator's RTL acting through d_cosim, started in lock and given a reference step.

Times are in seconds, voltages in volts, frequencies in Hz and power in watts. Any failed
run or measurement raises.
"""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, model, ngspice

ROOT      = ngspice.ROOT
LEVELS    = [ROOT / "spice" / name for name in ("rtw_osc.sp", "divider.sp", "pll_analog.sp")]
MODULATOR = ROOT / "build" / "rtl" / "mash11_word.vvp"

SUPPLIES  = ("osc", "div", "cp")
PROBES    = ["v(ref)", "v(fb)", "v(divp)", "v(ck0)", "v(ck1)", "v(pump)", "v(vctrl)",
             "v(p3)", "v(p2)", "v(p1)", "v(p0)", *[f"i(v{name})" for name in SUPPLIES]]

# ---------------------------------------------------------------- bench settings
STEP        = 5e-12        # 50 steps a cycle at 4 GHz
LOAD        = 30e-15       # receiver load on each tap
SOURCE_R    = 200.0        # REF, controls and band lines
EDGE        = 50e-12
RSHUNT      = 1e9          # ohm from every node to ground: 1.2 nA at most, 0.1 ps of static phase
KICK        = "pulse(0 1m 50p 20p 20p 100p 1)"
ANCHOR      = 1            # FB rising edge after reset that the reference is placed from
PROBE_STOP  = 22e-9        # the run stops here to place the reference, then resumes; at slow the
                           # divider's first two FB edges come near 12 and 20 ns
RELEASE     = 1.5e-9       # hold and pump enable released this long before the first REF edge
PLACE_AFTER = 0.5e-9       # least time from the stop to the release
CYCLES      = 10
BEFORE      = 50e-12       # pump node sampled this long before a REF/FB pair
AFTER       = 0.8e-9       # and this long after its later edge, past the reset pulse
LONG_RUN    = 4096         # modulator words for the mean line of the FB edges
PLACE_TOL   = 20e-12       # first REF edge against its placement


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Lock:
    """Settled state of the loop that the run starts from."""
    band: int
    code: int
    n_int: int
    n_frac: int
    dither: int
    pump: float           # V, pump node
    vctrl: float          # V
    c1: float             # V, integrating capacitor
    offset: float         # s, mean FB - REF time at the PFD in lock

    @property
    def ratio(self):
        return self.n_int + (self.n_frac + 0.5 * self.dither) / (1 << model.FRACTION_BITS)


@dataclass(frozen=True)
class Result:
    checks: measure.TenCycles
    power: dict            # W by supply
    ref_edges: np.ndarray
    fb_edges: np.ndarray
    words: np.ndarray
    first_ref: float
    anchor: float          # s, FB edge that the reference is placed from
    vctrl_start: float     # V at the first REF edge
    rotation: float        # degrees of CK1 after CK0 over the ten cycles, 45 when the wave runs forward
    correction: measure.Corrections
    start_frequency: float # Hz, VCO over the FB cycle before the release

    @property
    def passed(self):
        return self.checks.passed & self.correction.ok

    @property
    def cycles_ok(self):
        return int(np.count_nonzero(self.passed))


# ---------------------------------------------------------------- deck

def _kit_cells(names, netlist):
    """Definitions of kit cells that the bench itself places and the leaf netlist lacks."""
    have = netlist.lower()
    text = ngspice.STDCELL.read_text()
    cells = []
    for name in names:
        if re.search(rf"(?im)^\.subckt\s+{name}\s", have):
            continue
        found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
        if not found:
            raise LoopError(f"{name} is not in {ngspice.STDCELL}")
        cells.append(found.group(0))
    return cells


def _smooth(argument):
    """Edge of 10-90 % in EDGE as a B-source expression of a time argument."""
    return f"(0.5+0.5*tanh(({argument})/{EDGE / 2.1972:.4g}))"


def deck(lock, placement, stop, vdd, data):
    """Deck of the run. REF, hold and the pump enable follow the level of vtiming, the time of the
    first REF edge, which stands at 1 s (detector held, pump parked) until the run stops at
    PROBE_STOP. The control block then places REF from the FB edge ANCHOR and resumes:
    placement (s) is added to that edge, and whole reference periods are added until the
    release comes PLACE_AFTER after the stop."""
    netlist = ngspice.netlist()
    bits = lambda value, count: [(value >> bit) & 1 for bit in reversed(range(count))]
    band = bits(lock.band, 4)
    code = bits(lock.code, 3)
    period = 1 / 125e6
    since = f"(time-v(timing)+{period / 4:.6g})"
    phase = f"({since}-{period:.6g}*floor({since}/{period:.6g}))"
    circuit = [
        *_kit_cells(["sg13g2_buf_1"], Path(netlist).read_text()),
        # Without rshunt the ten cycles at slow stopped with "timestep too small" at a REF edge.
        f".option method=trap xmu=0.45 klu rshunt={RSHUNT:.0e}",
        "",
        "* supplies",
        *[f"v{name} vdd_{name} 0 {vdd}" for name in SUPPLIES],
        f"vlogic vdd_logic 0 {vdd}",
        "",
        "* controls through the source impedance of their drivers",
        "vtiming timing 0 1",
        f"bhold hold_s 0 v={vdd}*{_smooth(f'v(timing)-{RELEASE:.6g}-time')}", f"rhold hold_s hold {SOURCE_R}",
        f"bpen pen_s 0 v={vdd}*{_smooth(f'time-v(timing)+{RELEASE:.6g}')}", f"rpen pen_s pump_en {SOURCE_R}",
        f"vben ben_s 0 {vdd}", f"rben ben_s bias_en {SOURCE_R}",
        "vpreset preset 0 0", "vsel1 sel1 0 0", f"vsel0 sel0 0 {vdd}",
        *[f"vcode{2 - index} code{2 - index} 0 {vdd * bit}" for index, bit in enumerate(code)],
        *[f"vband{3 - index} band{3 - index} 0 {vdd * bit}" for index, bit in enumerate(band)],
        "",
        "* reference: rising edges at v(timing) and a period apart",
        f"bref ref_s 0 v={vdd}*{_smooth(f'{since}-{period / 4:.6g}')}*{_smooth(f'{phase}-{period / 4:.6g}')}"
        f"*{_smooth(f'{3 * period / 4:.6g}-{phase}')}",
        f"rref ref_s ref {SOURCE_R}",
        "",
        "* loop",
        "xpll ref hold pump_en bias_en preset sel1 sel0 code2 code1 code0 band3 band2 band1 band0",
        "+ p3 p2 p1 p0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 divp divn fb pump vctrl vdd_osc vdd_div vdd_cp 0 pll_analog",
        *[f"cload{tap} ck{tap} 0 {LOAD:.3g}" for tap in range(8)],
        f"ikick 0 xpll.xosc.a0 {KICK}",
        "",
        "* modulator: its clock comes through a bridge, its word leaves through kit buffers",
        f"vrst rst_s 0 pwl(0 {vdd} 10p {vdd} 20p 0 40p 0 50p {vdd})",
        "aclock [fb rst_s] [fb_d rst_d] clock_bridge",
        f".model clock_bridge adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=5p fall_delay=5p",
        "amash [fb_d rst_d] [q3 q2 q1 q0] modulator",
        f".model modulator d_cosim simulation=\"ivlng\" sim_args=[\"{MODULATOR.name}\" \"+n_int={lock.n_int}\" "
        f"\"+n_frac={lock.n_frac}\" \"+dither={lock.dither}\"] delay=0.5n",
        "aword [q3 q2 q1 q0] [w3 w2 w1 w0] word_bridge",
        f".model word_bridge dac_bridge out_low=0 out_high={vdd:.4g} out_undef=0 t_rise=50p t_fall=50p",
        *[f"xpbuf{bit} p{bit} w{bit} vdd_logic 0 sg13g2_buf_1" for bit in range(4)],
        "",
        "* settled state",
        f".ic v(pump)={lock.pump:.6g} v(vctrl)={lock.vctrl:.6g} v(xpll.xlpf.c1)={lock.c1:.6g}",
    ]
    earliest = PROBE_STOP + PLACE_AFTER + RELEASE
    # The stop is made first, so that it is debug 1 and can be deleted before the run resumes:
    # "time =" is missed when no time point lands on it, and "time ge" stays true.
    commands = [f"stop when time ge {PROBE_STOP:.6g}",
                "set wr_singlescale", "set wr_vecnames", f"save {' '.join(PROBES)}",
                f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
                f"meas tran anchor when v(fb)={vdd / 2:.4g} rise={ANCHOR + 1}",
                f"let first = anchor + {placement:.6g}",
                f"let late = ceil(({earliest:.6g} - first) / {period:.6g})",
                "if late > 0", f"let first = first + {period:.6g} * late", "end",
                "print anchor first",
                "alter vtiming dc = first",
                "delete 1",
                "resume",
                f"wrdata {data} {' '.join(PROBES)}"]
    return ngspice.deck(f"whole loop on transistors, band {lock.band}, N = {lock.ratio:.6f}", circuit,
                        commands, includes=LEVELS)


def _simulate(lock, placement, stop, vdd, folder, name):
    data = f"{name}.txt"
    log = ngspice.run(deck(lock, placement, stop, vdd, data), folder, name, minutes=50, links=[MODULATOR])
    table = ngspice.read_table(Path(folder) / data)
    for key in PROBES:
        if key not in table:
            raise LoopError(f"{name}: {key} is missing from {data}")
    printed = ngspice.values(log)
    if "anchor" not in printed or "first" not in printed:
        raise LoopError(f"{name}: the placement of the reference was not printed")
    return table, printed["anchor"], printed["first"]


def _words(table, edges, vdd):
    """P[3:0] at the divider's pins at each FB rising edge."""
    time = table["time"]
    bits = [np.interp(edges, time, table[f"v(p{bit})"]) > vdd / 2 for bit in (3, 2, 1, 0)]
    return sum(bit.astype(int) << (3 - index) for index, bit in enumerate(bits))


# ---------------------------------------------------------------- reference placement

def line_shift(lock, anchor=ANCHOR):
    """Time (in VCO periods) from FB rising edge anchor after the modulator's reset to the mean
    line of the FB edges that follow it."""
    sequence = model.mash_words(lock.n_int, lock.n_frac, lock.dither, anchor + LONG_RUN)
    following = np.array(sequence[anchor:anchor + LONG_RUN]) + 16
    excess = np.concatenate(([0.0], np.cumsum(following - lock.ratio)))[:-1]
    return float(excess.mean())


def mean_line_shift(observed, high_at_reset, lock):
    """Time (in VCO periods) from the last observed FB edge to the mean line of the FB edges.

    observed holds the words at the FB rising edges since the modulator's reset. The word at
    rising edge j was registered at the falling edge before it, after j rising edges, so it is
    element j of the modulator's own sequence, or the reset word 0 when FB started low and
    j = 0. The words seen are checked against that sequence, which then gives the cycles that
    follow and the mean of their accumulated excess over the mean ratio.
    """
    observed = [int(word) for word in observed]
    expected = model.mash_words(lock.n_int, lock.n_frac, lock.dither, len(observed))
    if not high_at_reset:
        expected[0] = 0
    if observed != expected:
        raise LoopError(f"the divider's words {observed} do not follow the modulator's sequence {expected}")
    return line_shift(lock, len(observed) - 1)


# ---------------------------------------------------------------- the runs

def cycles(lock, folder, kvco, step=1e-9, vdd=None):
    """One run: the loop held from the lock state up to PROBE_STOP, then the reference placed
    at the lock point less step (REF earlier by step) and ten cycles measured. kvco (Hz/V) is
    the oscillator's fitted slope at the lock voltage, for the predicted corrections."""
    vdd = ngspice.vdd() if vdd is None else vdd
    period = 1 / 125e6
    frequency = lock.ratio * 125e6
    placement = line_shift(lock) / frequency - lock.offset - step
    stop = PROBE_STOP + PLACE_AFTER + RELEASE + (CYCLES + 1) * period + step + lock.offset + AFTER + 0.5e-9
    table, anchor, first_ref = _simulate(lock, placement, stop, vdd, Path(folder), "cycles")
    time = table["time"]

    fb_all = measure.crossings(time, table["v(fb)"], vdd / 2, "rising")
    if fb_all.size < ANCHOR + 1 or abs(fb_all[ANCHOR] - anchor) > 1e-12:
        raise LoopError(f"the placement read FB edge {ANCHOR} at {anchor:.6e} s, the waveform does not agree")
    shift = mean_line_shift(_words(table, fb_all[:ANCHOR + 1], vdd), table["v(fb)"][0] > vdd / 2, lock)
    if abs(shift - line_shift(lock)) > 1e-9:
        raise LoopError("the words before the placement change its mean line")

    ref = measure.crossings(time, table["v(ref)"], vdd / 2, "rising")
    if ref.size < CYCLES or abs(ref[0] - first_ref) > PLACE_TOL:
        raise LoopError(f"{ref.size} REF edges, the first {(ref[:1] - first_ref) * 1e12} ps from its placement")
    fb = fb_all[fb_all > first_ref - period / 2]
    if ref.size < CYCLES + 1 or fb.size < CYCLES + 1:
        raise LoopError(f"{ref.size} REF and {fb.size} FB edges in the run, for {CYCLES} cycles")
    ref, fb = ref[:CYCLES + 1], fb[:CYCLES + 1]
    words = _words(table, fb, vdd)
    vco = measure.crossings(time, table["v(divp)"], vdd / 2, "rising")

    pairs = np.sort(np.concatenate((np.minimum(ref[:CYCLES], fb[:CYCLES]) - BEFORE,
                                    np.maximum(ref[:CYCLES], fb[:CYCLES]) + AFTER)))
    pump = np.interp(pairs, time, table["v(pump)"])
    checks = measure.ten_cycle_check(ref, fb, words, vco, pairs, pump, lock.offset)

    # predicted corrections from the VCO before the release and vctrl in each cycle
    before = fb_all[fb_all < first_ref - RELEASE]
    if before.size < 2:
        raise LoopError("no whole FB cycle before the release")
    start_frequency = 1 / measure.period(time, table["v(divp)"], vdd / 2, before[-2], before[-1])
    start_vctrl = _mean(time, table["v(vctrl)"], before[-2], before[-1])
    vctrl_mean = np.array([_mean(time, table["v(vctrl)"], low, high) for low, high in zip(fb[:-1], fb[1:])])
    predicted = start_frequency + kvco * (vctrl_mean - start_vctrl)
    correction = measure.correction_check(ref, fb, checks.counts, vco, lock.ratio, lock.offset, predicted)

    window = (time >= ref[0]) & (time <= ref[CYCLES - 1] + period)
    power = {name: measure.mean_power(time[window], -table[f"i(v{name})"][window], vdd)
             for name in SUPPLIES}
    vctrl = float(np.interp(first_ref, time, table["v(vctrl)"]))
    rotation = measure.phase_deg(time, table["v(ck1)"], table["v(ck0)"], vdd / 2, ref[0], ref[CYCLES - 1])
    return Result(checks, power, ref, fb, words, first_ref, float(anchor), vctrl, rotation, correction,
                  float(start_frequency))


def _mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise LoopError(f"no samples between {start:.4e} and {stop:.4e} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
