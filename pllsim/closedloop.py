# ============================================================================
# closedloop.py  ten reference cycles of the whole loop on transistors
# ============================================================================
"""The whole analog loop (spice/pll_analog.sp) on the corner's transistor leaves, with the
modulator's RTL acting through d_cosim, started in lock and given two reference steps.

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
PINS      = ["ref", "hold", "pump_en", "bias_en", "preset", "sel1", "sel0", "code2", "code1", "code0",
             "band3", "band2", "band1", "band0", "p3", "p2", "p1", "p0", *[f"ck{tap}" for tap in range(8)],
             "divp", "divn", "fb", "miss", "pump", "vctrl", "vdd_osc", "vdd_div", "vdd_cp", "0"]

# ---------------------------------------------------------------- bench settings
STEP        = 5e-12        # 50 steps a cycle at 4 GHz
LOAD        = 30e-15       # receiver load on each tap
SOURCE_R    = 200.0        # REF, controls and band lines
EDGE        = 50e-12
RSHUNT      = 1e9          # ohm from every node to ground: 1.2 nA at most, 0.1 ps of static phase
# Without rshunt the ten cycles at slow stopped with "timestep too small" at a REF edge. The
# oscillator fits of the loop bench run with these options too, because trap with xmu 0.45
# gives the oscillator about 10 MHz more than plain trap at the same step.
OPTIONS     = [f".option method=trap xmu=0.45 klu rshunt={RSHUNT:.0e}"]
KICK        = "pulse(0 1m 50p 20p 20p 100p 1)"
ANCHOR      = 1            # FB rising edge after reset that the reference is placed from
PROBE_STOP  = 22e-9        # the run stops here to place the reference, then resumes; at slow the
                           # divider's first two FB edges come near 12 and 20 ns
STEPS       = (1e-9, -2e-9)  # REF earlier at the first edge, then later from edge SECOND_AFTER on
SECOND_AFTER = 5
SWITCH_LEAD = 1e-9         # the second step is made this long before the REF edge it moves, while REF is low
QUIET       = (3.5e-9, 4.5e-9, 5.5e-9, 6.5e-9)  # before the release: instants of the VCTRL noise floor
KINK_PERIODS = 4           # VCO periods in each VCTRL window, so the oscillator's ripple cancels
RELEASE     = 1.5e-9       # hold and pump enable released this long before the first REF edge
PLACE_AFTER = 0.5e-9       # least time from the stop to the release
CYCLES      = 10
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
        return self.n_int + (self.n_frac + 0.5 * self.dither * (self.n_frac != 0)) / (1 << model.FRACTION_BITS)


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
    kink_floor: float      # V/s, least VCTRL slope change that counts
    pin: str               # probe of the oscillator's VCTRL pin
    statistics: dict       # ngspice's own figures of the run
    first_index: int       # FB edge after reset that pairs with the first REF edge
    drift: np.ndarray      # Hz, held oscillator's change at fixed VCTRL from HOLD_WINDOW, each cycle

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


def oscillator_pin(path=ROOT / "spice" / "pll_analog.sp"):
    """Probe of the net on the oscillator's VCTRL pin, from the xosc instance in pll_analog."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.search(r"(?ims)^\.subckt\s+pll_analog\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise LoopError(f"{path} holds no pll_analog subcircuit")
    ports = found.group(1).split()
    instances = [line.split() for line in found.group(2).splitlines() if re.match(r"(?i)xosc\s", line)]
    if len(instances) != 1 or len(ports) != len(PINS):
        raise LoopError(f"{path}: {len(instances)} xosc instances and {len(ports)} ports for {len(PINS)} pins")
    net = instances[0][1].lower()
    lowered = [port.lower() for port in ports]
    return f"v({PINS[lowered.index(net)]})" if net in lowered else f"v(xpll.{net})"


def probes(pin):
    names = ["v(ref)", "v(fb)", "v(divp)", "v(ck0)", "v(ck1)", "v(pump)", "v(vctrl)", pin,
             "v(p3)", "v(p2)", "v(p1)", "v(p0)", *[f"i(v{name})" for name in SUPPLIES]]
    return list(dict.fromkeys(names))


def _smooth(argument):
    """Edge of 10-90 % in EDGE as a B-source expression of a time argument."""
    return f"(0.5+0.5*tanh(({argument})/{EDGE / 2.1972:.4g}))"


def _bits(value, count):
    return [(value >> bit) & 1 for bit in reversed(range(count))]


def _controls(vdd, code, delay):
    """Hold, pump enable, filter and pump settings and REF, all timed from v(timing). From
    edge SECOND_AFTER on, REF comes delay (s) later."""
    period = 1 / 125e6
    if not 0 < delay < 3 * period / 8 - EDGE:
        raise LoopError(f"a second step of {-delay:.3e} s can't be made while REF is low")
    switch = f"(time>v(timing)+{SECOND_AFTER * period - SWITCH_LEAD:.6g}?{delay:.6g}:0)"
    since = f"(time-v(timing)-{switch}+{period / 4:.6g})"
    phase = f"({since}-{period:.6g}*floor({since}/{period:.6g}))"
    return [
        "* controls through the source impedance of their drivers",
        "vtiming timing 0 1",
        f"bhold hold_s 0 v={vdd}*{_smooth(f'v(timing)-{RELEASE:.6g}-time')}", f"rhold hold_s hold {SOURCE_R}",
        f"bpen pen_s 0 v={vdd}*{_smooth(f'time-v(timing)+{RELEASE:.6g}')}", f"rpen pen_s pump_en {SOURCE_R}",
        f"vben ben_s 0 {vdd}", f"rben ben_s bias_en {SOURCE_R}",
        "vpreset preset 0 0", "vsel1 sel1 0 0", f"vsel0 sel0 0 {vdd}",
        *[f"vcode{2 - index} code{2 - index} 0 {vdd * bit}" for index, bit in enumerate(_bits(code, 3))],
        "",
        "* reference: rising edges at v(timing) and a period apart, later by the second step from its edge on",
        f"bref ref_s 0 v={vdd}*{_smooth(f'{since}-{period / 4:.6g}')}*{_smooth(f'{phase}-{period / 4:.6g}')}"
        f"*{_smooth(f'{3 * period / 4:.6g}-{phase}')}",
        f"rref ref_s ref {SOURCE_R}",
    ]


def _placement(fb, level, probe_stop, placement, late, data, saved, step, stop):
    """Control lines that run to probe_stop, place the first REF edge placement after FB edge
    ANCHOR and late whole periods on, and resume. The stop is made first, so that it is debug 1
    and can be deleted before the run resumes: "time =" is missed when no time point lands on
    it, and "time ge" stays true."""
    period = 1 / 125e6
    return [f"stop when time ge {probe_stop:.6g}",
            "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saved)}",
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            f"meas tran anchor when v({fb})={level:.4g} rise={ANCHOR + 1}",
            f"let first = anchor + {placement:.6g}",
            *late,
            "print anchor first",
            "alter vtiming dc = first",
            "delete 1",
            "resume",
            f"wrdata {data} {' '.join(saved)}",
            "rusage all"]


def deck(lock, placement, stop, vdd, data, pin, delay=-STEPS[1], held=False):
    """Deck of the run. REF, hold and the pump enable follow the level of vtiming, the time of the
    first REF edge, which stands at 1 s (detector held, pump parked) until the run stops at
    PROBE_STOP. The control block then places REF from the FB edge ANCHOR and resumes:
    placement (s) is added to that edge, and whole reference periods are added until the
    release comes PLACE_AFTER after the stop. From edge SECOND_AFTER on, REF comes delay (s)
    later. A held deck runs to stop with the loop held throughout."""
    period = 1 / 125e6
    netlist = ngspice.netlist()
    band = _bits(lock.band, 4)
    circuit = [
        *_kit_cells(["sg13g2_buf_1"], Path(netlist).read_text()),
        *OPTIONS,
        "",
        "* supplies",
        *[f"v{name} vdd_{name} 0 {vdd}" for name in SUPPLIES],
        f"vlogic vdd_logic 0 {vdd}",
        "",
        *_controls(vdd, lock.code, delay),
        *[f"vband{3 - index} band{3 - index} 0 {vdd * bit}" for index, bit in enumerate(band)],
        "",
        "* loop",
        f"xpll {' '.join(PINS[:14])}", f"+ {' '.join(PINS[14:])} pll_analog",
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
    late = [f"let late = ceil(({earliest:.6g} - first) / {period:.6g})",
            "if late > 0", f"let first = first + {period:.6g} * late", "end"]
    commands = _placement("fb", vdd / 2, PROBE_STOP, placement, late, data, probes(pin), STEP, stop)
    if held:
        commands = ngspice.transient(probes(pin), STEP, stop, data) + ["rusage all"]
    return ngspice.deck(f"whole loop on transistors, band {lock.band}, N = {lock.ratio:.6f}", circuit,
                        commands, includes=LEVELS)


def _simulate(lock, placement, stop, vdd, folder, name, pin):
    data = f"{name}.txt"
    log = ngspice.run(deck(lock, placement, stop, vdd, data, pin), folder, name, minutes=60, links=[MODULATOR])
    table = ngspice.read_table(Path(folder) / data)
    for key in probes(pin):
        if key not in table:
            raise LoopError(f"{name}: {key} is missing from {data}")
    printed = ngspice.values(log)
    if "anchor" not in printed or "first" not in printed:
        raise LoopError(f"{name}: the placement of the reference was not printed")
    return table, printed["anchor"], printed["first"], ngspice.statistics(log)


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

def run_stop(lock, steps=STEPS):
    """End (s) of the ten-cycle run."""
    period = 1 / 125e6
    earliest = PROBE_STOP + PLACE_AFTER + RELEASE
    return earliest + (CYCLES + 1) * period + abs(steps[1]) + abs(lock.offset) + 1e-9


def cycles(lock, folder, kvco, vlock, drift, steps=STEPS, vdd=None):
    """One run: the loop held from the start state lock up to PROBE_STOP, then the reference
    placed at the lock point less steps[0] (REF earlier), moved by steps[1] from edge
    SECOND_AFTER on, and ten cycles measured. vlock (V) is the transistor oscillator's own lock
    voltage and kvco (Hz/V) its slope there, for the predicted corrections. drift is the held
    oscillator and filter of drift_run, whose frequency at fixed VCTRL the prediction follows."""
    vdd = ngspice.vdd() if vdd is None else vdd
    period = 1 / 125e6
    frequency = lock.ratio * 125e6
    pin = oscillator_pin()
    placement = line_shift(lock) / frequency - lock.offset - steps[0]
    stop = run_stop(lock, steps)
    table, anchor, first_ref, figures = _simulate(lock, placement, stop, vdd, Path(folder), "cycles", pin)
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
    moved = np.diff(ref[:SECOND_AFTER + 1]) - period
    if np.any(np.abs(moved[:-1]) > PLACE_TOL) or abs(moved[-1] + steps[1]) > PLACE_TOL:
        raise LoopError(f"REF periods {np.diff(ref[:SECOND_AFTER + 1]) * 1e9} ns do not hold the second step")
    fb = fb_all[fb_all > first_ref - period / 2]
    if ref.size < CYCLES + 1 or fb.size < CYCLES + 1:
        raise LoopError(f"{ref.size} REF and {fb.size} FB edges in the run, for {CYCLES} cycles")
    ref, fb = ref[:CYCLES + 1], fb[:CYCLES + 1]
    words = _words(table, fb, vdd)
    vco = measure.crossings(time, table["v(divp)"], vdd / 2, "rising")

    # counts and the sign of each correction on the oscillator's pin
    release = first_ref - RELEASE
    quiet = release - np.array(QUIET)
    window = KINK_PERIODS / frequency
    floor = measure.kink_floor(time, table[pin], quiet, window=window)
    checks = measure.ten_cycle_check(ref, fb, words, vco, time, table[pin], lock.offset, floor, window)

    # corrections predicted from N fref, the measured gain and the oscillator's drift
    before = fb_all[fb_all < release]
    if before.size < 2:
        raise LoopError("no whole FB cycle before the release")
    start_frequency = 1 / measure.period(time, table["v(divp)"], vdd / 2, before[-2], before[-1])
    vctrl_mean = np.array([_mean(time, table[pin], low, high) for low, high in zip(fb[:-1], fb[1:])])
    moved = drift_change(drift, kvco, fb[:-1], fb[1:])
    predicted = frequency + kvco * (vctrl_mean - vlock) + moved
    correction = measure.correction_check(ref, fb, checks.counts, vco, lock.ratio, lock.offset, predicted,
                                          start_frequency)

    window = (time >= ref[0]) & (time <= ref[CYCLES - 1] + period)
    power = {name: measure.mean_power(time[window], -table[f"i(v{name})"][window], vdd)
             for name in SUPPLIES}
    vctrl = float(np.interp(first_ref, time, table[pin]))
    rotation = measure.phase_deg(time, table["v(ck1)"], table["v(ck0)"], vdd / 2, ref[0], ref[CYCLES - 1])
    return Result(checks, power, ref, fb, words, first_ref, float(anchor), vctrl, rotation, correction,
                  float(start_frequency), floor, pin, figures,
                  int(np.searchsorted(fb_all, first_ref - period / 2, side="right")), moved)


def _mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise LoopError(f"no samples between {start:.4e} and {stop:.4e} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# ---------------------------------------------------------------- held oscillator and filter

HOLD_WINDOW = (PROBE_STOP - 4e-9, PROBE_STOP + 4e-9)   # about the last FB cycle before the release
JUMP_SPAN   = (2e-9, 14e-9)


@dataclass(frozen=True)
class Hold:
    frequency: float       # Hz over HOLD_WINDOW
    pin: float             # V, mean VCTRL over HOLD_WINDOW
    slope: float           # V/s of VCTRL over HOLD_WINDOW
    jump: float            # V, highest 1 ns mean of VCTRL in JUMP_SPAN less the start of the pump node


def hold_deck(lock, vdd, stop, data):
    """The oscillator, pump, bias and filter of the ten-cycle run, held as there until its
    release, without the divider and detector."""
    band = _bits(lock.band, 4)
    circuit = [
        *OPTIONS,
        *[f"v{name} vdd_{name} 0 {vdd}" for name in SUPPLIES],
        *_controls(vdd, lock.code, -STEPS[1]),
        *[f"vband{3 - index} band{3 - index} 0 {vdd * bit}" for index, bit in enumerate(band)],
        "vup up 0 0", "vdn dn 0 0",
        "xosc vctrl band3 band2 band1 band0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 divp divn vdd_osc 0 rtw_osc",
        *[f"cload{tap} ck{tap} 0 {LOAD:.3g}" for tap in range(8)],
        f"cdivp divp 0 {LOAD:.3g}", f"cdivn divn 0 {LOAD:.3g}",
        "xcp up dn pump_en pump ibias code2 code1 code0 vdd_cp 0 cp",
        "xbias bias_en ibias vdd_cp 0 cp_bias",
        "xlpf pump vctrl preset sel1 sel0 vdd_cp 0 lpf",
        f"ikick 0 xosc.a0 {KICK}",
        f".ic v(pump)={lock.pump:.6g} v(vctrl)={lock.vctrl:.6g} v(xlpf.c1)={lock.c1:.6g}",
    ]
    probes = ["v(ck0)", "v(ck4)", "v(vctrl)", "v(pump)"]
    commands = ngspice.transient(probes, STEP, stop, data) + ["rusage all"]
    return ngspice.deck(f"oscillator and filter held, band {lock.band}", circuit, commands,
                        includes=LEVELS[:1])


def hold_run(lock, folder, vdd, name="hold", full=True):
    """Frequency and VCTRL about the release of the whole loop held from lock, and the jump of
    VCTRL as the oscillation builds up. The divider and detector set the time steps, and with
    them the oscillator's frequency by a few MHz, so the full run is the ten-cycle deck itself.
    A run that is not full holds the oscillator, pump and filter alone up to JUMP_SPAN and gives
    the jump alone."""
    if not full:
        stop = JUMP_SPAN[1] + 0.5e-9
        ngspice.run(hold_deck(lock, vdd, stop, f"{name}.dat"), folder, name)
        table = ngspice.read_table(Path(folder) / f"{name}.dat")
        return Hold(float("nan"), float("nan"), float("nan"), _jump(table, lock))
    pin = oscillator_pin()
    stop = HOLD_WINDOW[1] + 0.5e-9
    ngspice.run(deck(lock, 0.0, stop, vdd, f"{name}.txt", pin, held=True), folder, name, minutes=30,
                links=[MODULATOR])
    table = ngspice.read_table(Path(folder) / f"{name}.txt")
    time = table["time"]
    frequency = measure.frequency(time, table["v(ck0)"], vdd / 2, *HOLD_WINDOW)
    inside = (time >= HOLD_WINDOW[0]) & (time <= HOLD_WINDOW[1])
    slope = float(np.polyfit(time[inside], table[pin][inside], 1)[0])
    return Hold(frequency, _mean(time, table[pin], *HOLD_WINDOW), slope, _jump(table, lock, pin))


def _jump(table, lock, pin="v(vctrl)"):
    starts = np.arange(JUMP_SPAN[0], JUMP_SPAN[1], 0.5e-9)
    return float(max(_mean(table["time"], table[pin], begin, begin + 1e-9) for begin in starts) - lock.pump)


# ---------------------------------------------------------------- drift of the held oscillator

@dataclass(frozen=True)
class Drift:
    time: np.ndarray       # s
    vctrl: np.ndarray      # V at the oscillator's pin
    edges: np.ndarray      # s, rising edges of ck0


def drift_run(lock, folder, vdd, stop, name="drift"):
    """The held oscillator and filter from the balanced start lock up to stop, the end of the
    ten-cycle run. The varactor gates' bias keeps settling for about 100 ns after the kick, so
    the oscillator's frequency at fixed VCTRL still falls through the ten cycles."""
    ngspice.run(hold_deck(lock, vdd, stop, f"{name}.dat"), folder, name)
    table = ngspice.read_table(Path(folder) / f"{name}.dat")
    time = table["time"]
    return Drift(time, table["v(vctrl)"], measure.crossings(time, table["v(ck0)"], vdd / 2, "rising"))


def _drift_window(record, kvco, start, stop):
    edges = record.edges[(record.edges >= start) & (record.edges <= stop)]
    if edges.size < 3:
        raise LoopError(f"{edges.size} oscillator edges of the drift run between {start:.4e} and {stop:.4e} s")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    return frequency - kvco * _mean(record.time, record.vctrl, edges[0], edges[-1])


def drift_change(record, kvco, starts, stops):
    """Frequency change (Hz) at fixed VCTRL of the held oscillator from HOLD_WINDOW, where the
    hold sets the lock voltage, to each window from starts to stops. The VCTRL that the filter
    spreads in the held run is taken out with kvco (Hz/V)."""
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if record.edges.size < 3 or starts.shape != stops.shape or starts.size == 0 or np.any(stops <= starts):
        raise LoopError("the drift run needs oscillator edges and windows that end after they start")
    if record.time[0] > HOLD_WINDOW[0] or record.time[-1] < stops.max():
        raise LoopError(f"the drift run spans {record.time[0]:.4e} to {record.time[-1]:.4e} s, "
                        f"not {HOLD_WINDOW[0]:.4e} to {stops.max():.4e} s")
    reference = _drift_window(record, kvco, *HOLD_WINDOW)
    return np.array([_drift_window(record, kvco, start, stop) - reference for start, stop in zip(starts, stops)])


# ---------------------------------------------------------------- the same cycles on the model

MODEL_STEP  = 20e-12       # REF and FB are smooth functions of time that set no breakpoints
MODEL_PROBE = 14e-9        # after the model's FB edge ANCHOR, which comes 11 to 13 ns after reset


@dataclass(frozen=True)
class ModelCycles:
    ref: np.ndarray
    fb: np.ndarray
    counts: np.ndarray
    change: np.ndarray     # s, FB movement of each cycle less quantisation, as in correction_check


def model_deck(loop, lock, placement, late, stop, data, delay=-STEPS[1]):
    """The ten-cycle run on the behavioural blocks of model/behavioural.sp: the same controls,
    reference, steps and start, with the phase-domain oscillator and divider of loop."""
    vdd = loop.vdd
    frequency = float(loop.frequency(lock.vctrl))
    lead = model.FIRST_EDGE_CYCLES - loop.latency * frequency
    osdi = [model.OSDI / f"{module}.osdi" for module in model.MODULES]
    for path in osdi:
        if not path.is_file():
            raise LoopError(f"{path} is missing: run make all")
    filter_values = " ".join(f"{key}={value:.10g}" for key, value in loop.filter.items())
    circuit = [
        f".param vdd={vdd:.6g}",
        ".option method=trap chgtol=1e-12",
        ngspice.include(model.BEHAVIOURAL),
        "",
        "* supply",
        f"vdd vdd 0 {vdd}",
        "",
        *_controls(vdd, lock.code, delay),
        "",
        "* loop",
        f"xpfd ref fbl hold up dn miss vdd 0 pfd_model treset={loop.treset:.10g}",
        f"xcp up dn pump_en pump ibias code2 code1 code0 vdd 0 cp_model bleed={loop.bleed:.10g}",
        f"xbias bias_en ibias vdd 0 cp_bias_model current={loop.icp / (loop.code + 1):.10g}",
        f"xlpf pump vctrl preset sel1 sel0 vdd 0 lpf_model {filter_values}",
        "xvco vctrl e6 e5 e4 e3 e2 e1 e0 c3 c2 c1 c0 fb phase vdd 0 vco_div_model",
        f"+ f0={loop.f0:.10g} v0={loop.v0:.10g} k1={loop.k1:.10g} k2={loop.k2:.10g} k3={loop.k3:.10g} "
        f"fnom={lock.ratio * loop.fref:.10g} latency={loop.latency:.10g} lead={lead:.10g} "
        f"cv0={loop.cv0:.10g} cvk={loop.cvk:.10g}",
        "rfb fb fbl 200",
        "",
        "* modulator",
        "vrst rsts 0 pwl(0 {vdd} 10p {vdd} 20p 0 40p 0 50p {vdd})",
        "aclock [fbl rsts] [fb_d rst_d] clock_bridge",
        ".model clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p",
        "amash [fb_d rst_d] [d6 d5 d4 d3 d2 d1 d0 q3 q2 q1 q0] modulator",
        f".model modulator d_cosim simulation=\"ivlng\" sim_args=[\"{model.MODULATOR.name}\" \"+n_int={lock.n_int}\" "
        f"\"+n_frac={lock.n_frac}\" \"+dither={lock.dither}\"] delay=0.5n",
        "aword [d6 d5 d4 d3 d2 d1 d0 q3 q2 q1 q0] [e6 e5 e4 e3 e2 e1 e0 c3 c2 c1 c0] word_bridge",
        ".model word_bridge dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p",
        "",
        "* settled state",
        f".ic v(pump)={lock.pump:.6g} v(vctrl)={lock.vctrl:.6g} v(xlpf.n1)={lock.c1:.6g}",
    ]
    period = 1 / loop.fref
    commands = _placement("fbl", vdd / 2, MODEL_PROBE, placement, [f"let first = first + {late * period:.6g}"],
                          data, ["v(ref)", "v(fbl)", "v(vctrl)"], MODEL_STEP, stop)
    return "\n".join([f"* ten cycles on the behavioural loop, N = {lock.ratio:.6f}", *circuit, "", ".control",
                      "set num_threads=1", *[f"pre_osdi {path.name}" for path in osdi], *commands, ".endc", ".end", ""])


def model_cycles(loop, lock, folder, first_index, steps=STEPS):
    """The behavioural loop from the same lock state, with the first REF edge paired with FB
    edge first_index after reset as in the transistor run, so the modulator's words agree."""
    if first_index <= ANCHOR:
        raise LoopError(f"the first REF edge pairs with FB edge {first_index}, not one after the anchor")
    period = 1 / loop.fref
    frequency = lock.ratio * loop.fref
    placement = line_shift(lock) / frequency - lock.offset - steps[0]
    late = first_index - ANCHOR
    stop = MODEL_PROBE + late * period + (CYCLES + 2) * period + abs(steps[1])
    # The modules are linked into the run folder, because pre_osdi takes no quoted path.
    modules = [model.OSDI / f"{module}.osdi" for module in model.MODULES]
    log = ngspice.run(model_deck(loop, lock, placement, late, stop, "model_cycles.txt", -steps[1]), folder,
                      "model_cycles", minutes=10, links=[model.MODULATOR, *modules])
    printed = ngspice.values(log)
    if "first" not in printed:
        raise LoopError("model_cycles: the placement of the reference was not printed")
    table = ngspice.read_table(Path(folder) / "model_cycles.txt")
    time = table["time"]
    level = loop.vdd / 2
    ref = measure.crossings(time, table["v(ref)"], level, "rising")
    fb_all = measure.crossings(time, table["v(fbl)"], level, "rising")
    if ref.size < CYCLES + 1 or abs(ref[0] - printed["first"]) > PLACE_TOL:
        raise LoopError(f"model_cycles: {ref.size} REF edges, the first not at its placement")
    first = int(np.searchsorted(fb_all, ref[0] - period / 2))
    if first != first_index or fb_all.size < first + CYCLES + 1:
        raise LoopError(f"model_cycles: the first REF edge pairs with FB edge {first}, not {first_index}")
    ref, fb = ref[:CYCLES + 1], fb_all[first:first + CYCLES + 1]
    words = model.mash_words(lock.n_int, lock.n_frac, lock.dither, first + CYCLES + 1)[first:first + CYCLES]
    counts = 16 + np.array(words)
    measured = np.round(np.diff(fb) * frequency)
    if np.any(measured != counts):
        raise LoopError(f"model_cycles: FB cycles of {measured.tolist()} VCO cycles for words {words}")
    return ModelCycles(ref, fb, counts, measure.fb_movement(fb, counts, lock.ratio, period))
