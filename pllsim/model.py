# ============================================================================
# model.py  behavioural loop deck of the RTW clock generator
# ============================================================================
"""Loop deck with the phase-domain oscillator and divider, and its settling figures.

The PFD, pump, bias and filter are the behavioural blocks of model/behavioural.sp
or the transistor leaves, on the same ports. Times are in seconds, frequencies in
Hz and voltages in volts.
"""
import argparse
import re
import resource
import time as clock
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from pllsim import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "osdi"
MODULATOR = ROOT / "build" / "rtl" / "mash11_cosim.vvp"
BEHAVIOURAL = ROOT / "model" / "behavioural.sp"
MODULES = ("vco_div", "pfd", "cp", "cp_bias", "lpf")
BLOCKS = ("pfd", "cp", "cp_bias", "lpf")

FRACTION_BITS     = 20
LFSR_SEED         = 0x2B6D
FIRST_EDGE_CYCLES = 15.0
RELEASE_MARGIN    = 0.4e-9
REF_EDGE          = 50e-12
SETTLE_BAND       = 50e-12


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------- modulator

def mash_words(n_int, n_frac, dither, count):
    """Divider words P of rtl/mash11.sv, bit-exact, one for each FB cycle after reset.

    Reset is released before a falling edge, so the first word is the one of the reset state (n_int - 16).
    The ratio of the cycle that a word opens is 16 + P.
    """
    mask = (1 << FRACTION_BITS) - 1
    lfsr = LFSR_SEED
    acc1 = acc2 = 0
    carry1 = carry1_d = carry2 = carry2_d = 0
    words = []
    for _ in range(count):
        words.append(n_int - 16 + carry1_d + carry2 - carry2_d)
        sum1 = acc1 + n_frac + (lfsr & 1 if dither and n_frac else 0)
        sum2 = acc2 + acc1
        lfsr = ((lfsr << 1) & 0x7FFF) | (((lfsr >> 14) ^ (lfsr >> 13)) & 1)
        carry1_d, carry2_d = carry1, carry2
        carry1, acc1 = sum1 >> FRACTION_BITS, sum1 & mask
        carry2, acc2 = sum2 >> FRACTION_BITS, sum2 & mask
    return words


# ---------------------------------------------------------------- settings

@dataclass(frozen=True)
class Loop:
    """Settings of one loop run. Frequency f(v) = f0 + k1 x + k2 x^2 + k3 x^3 and the varactors'
    load on vctrl C(v) = cv0 exp(cvk x), with x = v - v0."""
    f0: float = 3.6e9
    v0: float = 0.6
    k1: float = 140e6
    k2: float = 0.0
    k3: float = 0.0
    cv0: float = 0.0
    cvk: float = 0.0
    latency: float = 0.0
    fref: float = 125e6
    n_int: int = 28
    n_frac: int = 838861
    dither: int = 1
    icp: float = 50e-6
    code: int = 1
    bleed: float = 0.05
    treset: float = 150e-12
    filter: dict = field(default_factory=lambda: {"r1": 11.8e3, "c1": 79e-12, "c2": 0.6e-12, "r3": 5.0e3, "c3": 2.8e-12})
    vctrl0: float = 0.63
    phase_error: float = 2e-9
    release: float = 0.5e-9
    stop: float = 10e-6
    max_step: float = 1e-9
    vdd: float = 1.2
    transistors: tuple = ()
    c1_node: str = "xlpf.n1"

    @property
    def ratio(self):
        """Mean divider ratio, with half an LSB of dither on a fractional ratio."""
        return self.n_int + (self.n_frac + 0.5 * self.dither * (self.n_frac != 0)) / (1 << FRACTION_BITS)

    def frequency(self, vctrl):
        x = np.asarray(vctrl, dtype=float) - self.v0
        return self.f0 + x * (self.k1 + x * (self.k2 + x * self.k3))

    @property
    def lock_offset(self):
        """REF lead over FB in lock, where the UP pulse cancels the bleed."""
        return self.bleed / self.fref

    def check(self):
        if not 16 <= self.n_int <= 31 or not 0 <= self.n_frac < 1 << FRACTION_BITS or self.dither not in (0, 1):
            raise ModelError(f"ratio {self.n_int} + {self.n_frac}/2^20 (dither {self.dither}) is out of range")
        if not 0 <= self.code <= 7 or self.icp <= 0 or self.fref <= 0 or self.stop <= 0:
            raise ModelError("code, icp, fref and stop must be in range")
        if self.frequency(self.vctrl0) <= 0 or self.release <= 0:
            raise ModelError("the start frequency and the release time must be positive")
        unknown = set(self.transistors) - set(BLOCKS)
        if unknown:
            raise ModelError(f"no block named {', '.join(sorted(unknown))}")
        if "lpf" in self.transistors and self.c1_node == Loop.c1_node:
            raise ModelError("the transistor filter needs the name of its C1 node for the start condition")


# ---------------------------------------------------------------- start

def reference_delay(loop):
    """Time (s) of the first REF rising edge, which comes after the PFD is released.

    FB starts at the reset ratio 16 with its first rising edge FIRST_EDGE_CYCLES VCO cycles after t = 0, so
    one falling edge loads the modulator before it. The REF edges stand phase_error ahead of the lock
    position on the mean line of the FB edges, which takes out the residue that the modulator builds up
    after reset. The PFD masters need RELEASE_MARGIN after the release to arm.
    """
    frequency = float(loop.frequency(loop.vctrl0))
    words = np.array(mash_words(loop.n_int, loop.n_frac, loop.dither, 4096)) + 16
    residue = np.mean(np.cumsum(words - loop.ratio))
    first = (FIRST_EDGE_CYCLES + residue) / frequency + loop.latency
    edge = first - loop.phase_error - loop.lock_offset
    period = 1 / loop.fref
    while edge > loop.release + RELEASE_MARGIN + period:
        edge -= period
    if edge < loop.release + RELEASE_MARGIN:
        raise ModelError(f"a phase error of {loop.phase_error:.3e} s puts the first REF edge before the release")
    return edge


# ---------------------------------------------------------------- deck

def _number(value):
    return f"{value:.10g}"


def deck(loop, header=None, netlist=()):
    """The loop deck as text and the time of the first REF edge.

    header holds the corner's models, .temp and .param vdd. netlist lists the files that hold the
    transistor leaves named in loop.transistors.
    """
    loop.check()
    if loop.transistors and (header is None or not netlist):
        raise ModelError("the transistor blocks need the corner header and the leaf netlist")
    frequency = float(loop.frequency(loop.vctrl0))
    ref_edge = reference_delay(loop)
    period = 1 / loop.fref
    bits = [(loop.code >> index) & 1 for index in (2, 1, 0)]
    name = {block: block if block in loop.transistors else f"{block}_model" for block in BLOCKS}
    model = {block: block not in loop.transistors for block in BLOCKS}
    filter_values = " ".join(f"{key}={_number(value)}" for key, value in loop.filter.items())
    lead = FIRST_EDGE_CYCLES - loop.latency * frequency
    osdi = [OSDI / f"{module}.osdi" for module in MODULES]
    if loop.transistors:
        osdi += list(ngspice.KIT_OSDI)
    for path in osdi + [MODULATOR]:
        if not path.is_file():
            raise ModelError(f"{path} is missing: run make all")

    # A loose charge tolerance suits the behavioural blocks only. It would
    # leave the transistors' own charges uncontrolled. With transistors, plain
    # trap rings on the gate nodes of the kit flip-flops until the time step
    # collapses, so its damping is set a little below 0.5.
    options = "method=trap " + ("xmu=0.45 klu" if loop.transistors else "chgtol=1e-12")
    probes = f"v(phase) v(vctrl) v(pump) v({loop.c1_node}) v(ref) v(fbl)"
    described = ", ".join(f"{block} {'transistors' if block in loop.transistors else 'model'}" for block in BLOCKS)
    lines = [
        f"* loop at N = {loop.ratio:.6f} with the phase-domain oscillator and divider, {described}",
        ngspice.include(header) if header else f".param vdd={_number(loop.vdd)}",
        f".option {options}",
        ngspice.include(BEHAVIOURAL),
        *[ngspice.include(path) for path in netlist],
        "",
        "* ---------------------------------------------------------------- supply and controls",
        "vdd vdd 0 {vdd}",
        f"vhold hold 0 pwl(0 {{vdd}} {_number(loop.release)} {{vdd}} {_number(loop.release + 50e-12)} 0)",
        "ven en 0 {vdd}",
        "vpreset preset 0 0",
        "vsel1 sel1 0 0",
        "vsel0 sel0 0 {vdd}",
        *[f"vcode{2 - index} code{2 - index} 0 {'{vdd}' if bit else 0}" for index, bit in enumerate(bits)],
        "",
        "* ---------------------------------------------------------------- reference",
        f"vref refs 0 pulse(0 {{vdd}} {_number(ref_edge - 0.5 * REF_EDGE)} {_number(REF_EDGE)} {_number(REF_EDGE)} "
        f"{_number(0.5 * period - REF_EDGE)} {_number(period)})",
        "rref refs ref 200",
        "",
        "* ---------------------------------------------------------------- loop",
        f"xpfd ref fbl hold up dn miss vdd 0 {name['pfd']}" + (f" treset={_number(loop.treset)}" if model["pfd"] else ""),
        f"xcp up dn en pump ibias code2 code1 code0 vdd 0 {name['cp']}"
        + (f" bleed={_number(loop.bleed)}" if model["cp"] else ""),
        f"xbias en ibias vdd 0 {name['cp_bias']}"
        + (f" current={_number(loop.icp / (loop.code + 1))}" if model["cp_bias"] else ""),
        f"xlpf pump vctrl preset sel1 sel0 vdd 0 {name['lpf']}" + (f" {filter_values}" if model["lpf"] else ""),
        "xvco vctrl e6 e5 e4 e3 e2 e1 e0 c3 c2 c1 c0 fb phase vdd 0 vco_div_model",
        f"+ f0={_number(loop.f0)} v0={_number(loop.v0)} k1={_number(loop.k1)} k2={_number(loop.k2)} "
        f"k3={_number(loop.k3)} fnom={_number(loop.ratio * loop.fref)} latency={_number(loop.latency)} "
        f"lead={_number(lead)} cv0={_number(loop.cv0)} cvk={_number(loop.cvk)}",
        "rfb fb fbl 200",
        "",
        "* ---------------------------------------------------------------- modulator",
        "* The bridge clocks the modulator only. The words that come back move the",
        "* FB phase in the high half of a cycle and time no loop edge. Reset is a",
        "* pulse because a level held from t = 0 gives Icarus no edge. The words",
        "* come 0.5 ns after the edge, longer than the steps near it, because a",
        "* shorter delay lets d_cosim ask Icarus to go back in time.",
        "vrst rsts 0 pwl(0 {vdd} 10p {vdd} 20p 0 40p 0 50p {vdd})",
        "aclock [fbl rsts] [fb_d rst_d] clock_bridge",
        ".model clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p",
        "amash [fb_d rst_d] [d6 d5 d4 d3 d2 d1 d0 q3 q2 q1 q0] modulator",
        f".model modulator d_cosim simulation=\"ivlng\" sim_args=[\"{MODULATOR.name}\" \"+n_int={loop.n_int}\" "
        f"\"+n_frac={loop.n_frac}\" \"+dither={loop.dither}\"] delay=0.5n",
        "aword [d6 d5 d4 d3 d2 d1 d0 q3 q2 q1 q0] [e6 e5 e4 e3 e2 e1 e0 c3 c2 c1 c0] word_bridge",
        ".model word_bridge dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p",
        "",
        "* ---------------------------------------------------------------- start",
        f".ic v(pump)={_number(loop.vctrl0)} v(vctrl)={_number(loop.vctrl0)} "
        f"v({loop.c1_node})={_number(loop.vctrl0)}",
        "",
        ".control",
        "set num_threads=1",
        *[f"pre_osdi {ngspice.command_path(path)}" for path in osdi],
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {probes}",
        f"tran 10p {_number(loop.stop)} 0 {_number(loop.max_step)}",
        f"wrdata {ngspice.command_path('loop.txt')} {probes}",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), ref_edge


# ---------------------------------------------------------------- run

@dataclass(frozen=True)
class Result:
    """Figures of one run: settle time (s) of the timing error into SETTLE_BAND of its final value, the
    initial error (s, negative when the VCO lags), the mean VCTRL over the last 1 us (V), ngspice's
    accepted time points and its CPU time (s). The lock state over the last 1 us: mean pump node, C1
    node (V) and the mean FB - REF time at the PFD inputs (s). peak is the largest distance (s) of the
    timing error from its final value."""
    settle: float
    initial_error: float
    final_vctrl: float
    points: int
    cpu: float
    ref_edges: np.ndarray
    timing_error: np.ndarray
    final_pump: float = float("nan")
    final_c1: float = float("nan")
    lock_offset: float = float("nan")
    peak: float = float("nan")


def timing_error(time, phase, ref_edge, loop):
    """REF edge times (s) and the timing error (s) at each, from the excess VCO phase (cycles).

    The VCO phase is N fref t + phase, so at edge k, ref_edge + k / fref, the error
    (VCO phase - N k) / (N fref) is ref_edge + phase / (N fref). It holds no modulator residue.
    """
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.ndim != 1 or time.shape != phase.shape or time.size < 2 or not np.all(np.isfinite(phase)):
        raise ModelError("time and phase must be finite and of one length")
    count = int(np.floor((time[-1] - ref_edge) * loop.fref)) + 1
    if count < 8:
        raise ModelError("the run holds too few REF edges")
    edges = ref_edge + np.arange(count) / loop.fref
    return edges, ref_edge + np.interp(edges, time, phase) / (loop.ratio * loop.fref)


def run(loop, folder, name="loop", header=None, netlist=(), minutes=30):
    """Write and run the deck in folder, and measure it. Returns a Result."""
    folder = Path(folder)
    text, ref_edge = deck(loop, header, netlist)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = ngspice.run(text, folder, name, minutes, links=[MODULATOR])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    accepted = [int(value) for value in re.findall(r"Accepted timepoints\s*=\s*(\d+)", log)]
    if not accepted:
        raise ModelError(f"{name}: ngspice printed no time-point count")

    table = ngspice.read_table(folder / "loop.txt")
    wanted = ("v(phase)", "v(vctrl)", "v(pump)", f"v({loop.c1_node.lower()})", "v(ref)", "v(fbl)")
    if missing := [key for key in wanted if key not in table]:
        raise ModelError(f"{name}: loop.txt lacks {', '.join(missing)}")
    time = table["time"]
    edges, error = timing_error(time, table["v(phase)"], ref_edge, loop)
    settle = measure.settle_time(edges, error, band=SETTLE_BAND, start=0.0)
    tail = max(2, int(round(0.25 * error.size)))
    last = time >= time[-1] - 1e-6
    mean = {key: float(np.trapezoid(table[key][last], time[last]) / (time[last][-1] - time[last][0]))
            for key in ("v(vctrl)", "v(pump)", f"v({loop.c1_node.lower()})")}
    return Result(settle=settle, initial_error=float(error[0] - error[-tail:].mean()), final_vctrl=mean["v(vctrl)"],
                  points=accepted[-1], cpu=cpu, ref_edges=edges, timing_error=error, final_pump=mean["v(pump)"],
                  final_c1=mean[f"v({loop.c1_node.lower()})"], lock_offset=lock_offset(table, loop, time[-1] - 1e-6),
                  peak=measure.peak_deviation(edges, error))


def lock_offset(table, loop, start):
    """Mean FB - REF time (s) at the PFD inputs after start, each FB edge paired with its nearest REF edge."""
    time = table["time"]
    level = 0.5 * loop.vdd
    ref = measure.crossings(time, table["v(ref)"], level, "rising")
    fb = measure.crossings(time, table["v(fbl)"], level, "rising")
    fb = fb[fb > start]
    if fb.size < 16:
        raise ModelError(f"only {fb.size} FB edges after {start:.3e} s")
    partner = ref[measure.pair_edges(ref, fb)]
    return float(np.mean(fb - partner))


# ---------------------------------------------------------------- block values at the corner

FILTER_NODES  = {"r1": ("in", "c1"), "r3": ("in", "vctrl"), "c1": "c1", "c2": "in", "c3": "vctrl"}
AC_FREQUENCY  = 1e6
RESISTOR      = re.compile(r"^x\S+\s+(\S+)\s+(\S+)\s+\S+\s+(rppd\b.*)$", re.I | re.M)
CAPACITOR     = re.compile(r"^x\S+\s+(\S+)\s+(\S+)\s+((?:cap_cmim|cparasitic)\b.*)$", re.I | re.M)


def filter_devices(netlist):
    """Resistors and capacitors of the lpf subcircuit: (kind, node, node, model and values)."""
    found = re.search(r"(?ims)^\.subckt\s+lpf\s.*?^\.ends", netlist)
    if not found:
        raise ModelError("the leaf netlist holds no lpf subcircuit")
    body = found.group(0)
    devices = [("r", a.lower(), b.lower(), model.strip()) for a, b, model in RESISTOR.findall(body)]
    devices += [("c", a.lower(), b.lower(), model.strip()) for a, b, model in CAPACITOR.findall(body)]
    return devices


def filter_deck_lines(devices):
    """Each device alone: a resistor from a 1 V source, a capacitor from an AC source."""
    lines = []
    for index, (kind, _, _, model) in enumerate(devices):
        terminals = f"t{index} 0 0" if kind == "r" else f"t{index} 0"
        source = "dc 1" if kind == "r" else "dc 0 ac 1"
        lines += [f"vt{index} t{index} 0 {source}", f"xt{index} {terminals} {model}"]
    return lines


def filter_values(folder):
    """R1, C1, C2, R3 and C3 (ohm, F) of the filter's own devices and wire loads at the corner."""
    pairs = [set(nodes) for name, nodes in FILTER_NODES.items() if name.startswith("r")]
    grounded = [{nodes, "vss"} for name, nodes in FILTER_NODES.items() if name.startswith("c")]
    devices = [(kind, a, b, model) for kind, a, b, model in filter_devices(Path(ngspice.netlist()).read_text())
               if {a, b} in (pairs if kind == "r" else grounded)]
    commands = ["op"]
    for index, (kind, *_) in enumerate(devices):
        if kind == "r":
            commands += [f"let device{index} = -1/i(vt{index})", f"print device{index}"]
    commands.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
    for index, (kind, *_) in enumerate(devices):
        if kind == "c":
            commands += [f"let device{index} = imag(-i(vt{index}))/{2 * np.pi * AC_FREQUENCY:.6g}",
                         f"print device{index}"]
    log = ngspice.run(ngspice.deck("filter devices at the corner", filter_deck_lines(devices), commands),
                      folder, "filter_devices")
    found = ngspice.values(log)
    missing = [index for index in range(len(devices)) if f"device{index}" not in found]
    if missing:
        raise ModelError(f"no value printed for filter devices {missing}")
    values = [(device, found[f"device{index}"]) for index, device in enumerate(devices)]
    result = {}
    for name, nodes in FILTER_NODES.items():
        if name.startswith("r"):
            chosen = [value for (kind, a, b, _), value in values if kind == "r" and {a, b} == set(nodes)]
            if len(chosen) != 1:
                raise ModelError(f"{len(chosen)} resistors between {' and '.join(nodes)} in the filter")
        else:
            chosen = [value for (kind, a, b, _), value in values if kind == "c" and {a, b} == {nodes, "vss"}]
            if not chosen:
                raise ModelError(f"no capacitor from {nodes} to ground in the filter")
        if not all(value > 0 for value in chosen):
            raise ModelError(f"{name} reads {chosen}")
        result[name] = float(sum(chosen))
    return result


def varactor_load(vdd, band, levels, folder):
    """Capacitance (F) on the oscillator's vctrl at each level, band set, from the charge that a
    small VCTRL step draws into the running oscillator once its varactor gates have settled."""
    from pllsim import fits

    loads = [fits.settled_run(vdd, level, band, folder, f"varactor_load_{index}")[2]
             for index, level in enumerate(levels)]
    if any(not load > 0 for load in loads):
        raise ModelError(f"varactor loads read {loads}")
    return np.array(loads)


# ---------------------------------------------------------------- command line

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the behavioural loop deck and print its figures.")
    parser.add_argument("folder", help="work folder for the deck and its output")
    parser.add_argument("--stop", type=float, default=Loop.stop, help="run length, s")
    parser.add_argument("--vctrl0", type=float, default=Loop.vctrl0, help="start VCTRL, V")
    parser.add_argument("--phase-error", type=float, default=Loop.phase_error, help="start FB lag, s")
    parser.add_argument("--header", help="corner header with the models, .temp and .param vdd")
    options = parser.parse_args(arguments)
    loop = replace(Loop(), stop=options.stop, vctrl0=options.vctrl0, phase_error=options.phase_error)
    start = clock.monotonic()
    result = run(loop, options.folder, header=options.header)
    print(f"model_settle_us = {result.settle * 1e6:.4f}")
    print(f"model_initial_error_ns = {result.initial_error * 1e9:.4f}")
    print(f"model_final_vctrl_v = {result.final_vctrl:.5f}")
    print(f"model_points = {result.points}")
    print(f"model_cpu_s = {result.cpu:.1f}")
    print(f"model_wall_s = {clock.monotonic() - start:.1f}")


if __name__ == "__main__":
    main()
