# ============================================================================
# isf.py  oscillator phase noise from impulse sensitivity and device noise
# ============================================================================
"""Phase noise of the free-running RTW oscillator, estimated from its impulse
sensitivity function (ISF) and the noise of its devices.

ngspice devices are silent in transient, so the result is a model estimate.
The ISF of line node a0 comes from small charge kicks in one transient, timed
against an unkicked run with the same time steps, and each device's current
noise from .noise decks with the device held at the terminal voltages that
the cycle passes through. The two are combined in the
cyclostationary form of Hajimiri and Lee, "A general theory of phase noise in
electrical oscillators" (sections on the ISF, cyclostationary noise sources
and the up-conversion of 1/f noise).

Frequencies are in Hz, charges in coulombs, phases in cycles unless named
otherwise, and phase noise S_phi in rad^2/Hz, single-sided (L = S_phi / 2).
"""
import math
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, ngspice, oscillator
from .measure import MeasurementError
from .ngspice import SimulationError

BOLTZMANN = 1.380649e-23

# ---------------------------------------------------------------- transient settings
STEPS_PER_CYCLE = 200
PRE_STEP        = 5e-12      # frequency estimate that places the kicks
START           = "pulse(0 6m 50p 20p 20p 100p 1)"   # into a0 and out of b0: full swing in 3 ns at the slow corner
SETTLED         = 3.5e-9
KICKS           = 20
KICK_CHARGE     = 1e-15
KICK_FLAT       = 1.5e-12
KICK_EDGE       = 0.5e-12
KICK_CYCLES     = 3          # whole cycles between kicks, plus KICK_COVER/KICKS
KICK_COVER      = 1.45       # cycles the kicks sweep; the start-up estimate that places them reads up to 0.6 % high
LEAD_CYCLES     = 2          # unkicked cycles ahead of the first kick
TAIL_CYCLES     = 4          # after the last kick
WORKERS         = 2

# ---------------------------------------------------------------- phase-step fit
SETTLE_CYCLES   = 1.0        # crossings this soon after a kick are left out
GUARD_CYCLES    = 0.1        # and this soon before one
TAUS            = np.geomspace(0.25, 2.0, 24)   # decay of the amplitude transient, cycles
MIN_SETTLED     = 2          # crossing pairs a kick needs between its settling and the next kick
RESIDUAL        = 0.2        # fit residual rms after a kick, as a share of the rms phase step
TRANSIENT       = 0.5        # transient left at the next kick, the same way

# ---------------------------------------------------------------- ISF and noise
PHASES          = 40
HARMONICS       = 6
GAP             = 0.1        # widest share of the cycle the kicks may leave unsampled
NOISE_POINTS    = 10         # a decade
CAPACITANCE_FIT = 12e-12     # samples before a kick that give the unkicked node voltage
LINE_NODES      = 16         # a0..a7, b0..b7: one Moebius lap is half a cycle

# Devices whose drain sits on a line node, by group: cell, model kind. Each cell
# holds one device of a kind on line a and its mirror on line b.
GROUPS = {"gm_nmos":   ("rtw_gm",  ("nmos",)),
          "gm_pmos":   ("rtw_gm",  ("pmos",)),
          "direction": ("rtw_dir", ("nmos", "pmos"))}

UNMODELLED = {
    "varactor":    "varactor gate resistors (thermal noise moves the varactor bias, an FM path the line-node ISF does not hold)",
    "bank_switch": "bank switches (their channel noise reaches the line only through the 15 fF bank capacitors)",
    "buffers":     "tap buffers (their noise is added at the taps, it reaches the line only through gate-drain capacitance)",
    "gm_bias":     "gate bias resistors of the gm and direction cells",
}


# ---------------------------------------------------------------- result

@dataclass
class Oscillator:
    frequency: float
    qmax:      float
    isf:       np.ndarray
    sources:   dict
    cpu:       float
    notes:     list = field(default_factory=list)


# ---------------------------------------------------------------- kicks

def kick_times(start, frequency, count=KICKS, cycles=KICK_CYCLES, cover=KICK_COVER):
    """Kick centres that step cover/count of a cycle further into the cycle each time."""
    if not (frequency > 0 and count >= 1 and cycles >= 1):
        raise MeasurementError(f"kicks need a positive frequency, count and spacing, not {frequency}, {count}, {cycles}")
    spacing = (cycles + cover / count) / frequency
    return start + spacing * np.arange(count)


def kick_source(times, charge=KICK_CHARGE, flat=KICK_FLAT, edge=KICK_EDGE, node="xosc.a0"):
    """One PWL current source with a trapezoid of the given charge at each time."""
    current = charge / (flat + edge)
    points = [(0.0, 0.0)]
    for centre in times:
        begin = centre - flat / 2 - edge
        points += [(begin, 0.0), (begin + edge, current), (begin + edge + flat, current), (begin + 2 * edge + flat, 0.0)]
    return [f"ikicks 0 {node} {oscillator._pwl(points)}"]


# ---------------------------------------------------------------- phase steps

def edges(time, difference):
    """Zero crossings of a differential signal, both edges in time order, and a
    flag that marks the falling ones. The edges must alternate."""
    rising = measure.crossings(time, difference, 0.0, "rising")
    falling = measure.crossings(time, difference, 0.0, "falling")
    times = np.concatenate([rising, falling])
    flags = np.concatenate([np.zeros(rising.size), np.ones(falling.size)])
    order = np.argsort(times, kind="stable")
    times, flags = times[order], flags[order]
    if times.size < 4:
        raise MeasurementError(f"{times.size} crossings of the tap, too few for a phase")
    if np.any(np.diff(flags) == 0):
        raise MeasurementError("rising and falling crossings of the tap do not alternate")
    return times, flags


def fit_steps(kicked, control, kicks, period, settle=SETTLE_CYCLES, guard=GUARD_CYCLES, taus=TAUS):
    """Phase step (cycles, positive for an advance) of each kick, from the
    crossings of the kicked run against the same crossings of the unkicked
    control run. After each kick the time shift settles as s + b exp(-t / tau),
    with one tau for all kicks, chosen by least squares; crossings within
    settle cycles after a kick are left out. Returns (steps, tau in cycles)."""
    kicked = measure._increasing("kicked crossings", kicked, 4)
    control = measure._increasing("control crossings", control, 4)
    kicks = measure._increasing("kick times", kicks, 1)
    period = measure._number("period", period)
    if period <= 0:
        raise MeasurementError("the period must be positive")
    count = min(kicked.size, control.size)
    kicked, control = kicked[:count], control[:count]
    shift = kicked - control
    if np.any(np.abs(shift) > period / 4):
        raise MeasurementError("the kicked and control runs lose step: a crossing moved by more than a quarter cycle")

    since = control[:, None] - kicks[None, :]
    excluded = np.any((since > -guard * period) & (since < settle * period), axis=1)
    ahead = ~excluded & (control < kicks[0])
    if np.count_nonzero(ahead) < 2 or np.any(np.abs(shift[ahead]) > 1e-3 * period):
        raise MeasurementError("the kicked and control runs differ before the first kick")
    bounds = np.append(kicks[1:], np.inf)
    for number, (kick, bound) in enumerate(zip(kicks, bounds)):
        settled = np.count_nonzero(~excluded & (control > kick) & (control < bound)) - 1
        if settled < MIN_SETTLED:
            raise MeasurementError(f"kick {number} at {kick:.4g} s has {settled} settled crossing pairs, {MIN_SETTLED} are needed")

    # A kick moves the rising and falling crossings of the tap apart for a few
    # cycles, so consecutive crossings are averaged in pairs.
    usable = ~(excluded[:-1] | excluded[1:])
    shift = ((shift[:-1] + shift[1:]) / 2)[usable]
    since = ((since[:-1] + since[1:]) / 2)[usable]
    control = ((control[:-1] + control[1:]) / 2)[usable]
    after = (since > 0).astype(float)
    best = None
    for tau in taus:
        decay = after * np.exp(-np.clip(since, 0, None) / (tau * period))
        matrix = np.column_stack([after, decay])
        solution, _, rank, _ = np.linalg.lstsq(matrix, shift, rcond=None)
        if rank < matrix.shape[1]:
            continue
        residual = shift - matrix @ solution
        cost = float(residual @ residual)
        if best is None or cost < best[0]:
            best = (cost, tau, solution, residual)
    if best is None:
        raise MeasurementError("the crossings do not fix a step for every kick")
    _, tau, solution, residual = best

    steps = -solution[:kicks.size] / period
    transients = solution[kicks.size:] / period
    spread = math.sqrt(float(np.mean(steps ** 2)))
    if not spread > 0:
        raise MeasurementError("the kicks left no phase step")

    # settled: a transient that decays within the spacing, a small fit residual
    # after every kick, and little transient left at the next
    if tau >= taus[-1] and np.max(np.abs(transients)) > RESIDUAL * spread:
        raise MeasurementError(f"the phase after the kicks settles no faster than {tau:.2f} cycles")
    gaps = np.diff(np.append(kicks, control[-1])) / period
    left = np.abs(transients) * np.exp(-gaps / tau)
    scatter = [float(np.sqrt(np.mean(residual[(control > kick) & (control < bound)] ** 2))) / period
               for kick, bound in zip(kicks, bounds)]
    worst = int(np.argmax(np.maximum(left / TRANSIENT, np.array(scatter) / RESIDUAL)))
    if left[worst] > TRANSIENT * spread or scatter[worst] > RESIDUAL * spread:
        raise MeasurementError(f"the phase does not settle after kick {worst}: residual {scatter[worst]:.3g} and "
                               f"transient {left[worst]:.3g} cycles against rms step {spread:.3g}")
    return steps, float(tau)


def kick_phases(time, difference, kicks, lead=KICK_FLAT / 2 + KICK_EDGE):
    """Phase (0 to 1) of each kick centre after the rising zero crossing of the
    kicked line pair, timed on the two rising crossings before the kick."""
    rising = measure.crossings(time, difference, 0.0, "rising")
    kicks = measure._array("kick times", kicks, 1)
    phases = []
    for kick in kicks:
        earlier = rising[rising < kick - lead]
        if earlier.size < 2:
            raise MeasurementError(f"no full line cycle before the kick at {kick:.4g} s")
        phases.append(((kick - earlier[-1]) / (earlier[-1] - earlier[-2])) % 1.0)
    return np.array(phases)


def node_capacitance(time, voltage, kicks, charge=KICK_CHARGE, flat=KICK_FLAT, edge=KICK_EDGE,
                     span=CAPACITANCE_FIT):
    """Capacitance of the kicked node: the kick's charge over the voltage step at
    its end, against a cubic through the samples just before it. The median of
    the kicks is taken."""
    time, voltage = measure._waveform(time, voltage, 8)
    kicks = measure._array("kick times", kicks, 1)
    values = []
    for kick in kicks:
        begin, end = kick - flat / 2 - edge, kick + flat / 2 + edge
        window = (time >= begin - span) & (time <= begin)
        if np.count_nonzero(window) < 6 or end > time[-1]:
            raise MeasurementError(f"too few samples around the kick at {kick:.4g} s")
        centre = time[window].mean()
        fit = np.polyfit(time[window] - centre, voltage[window], 3)
        step = np.interp(end, time, voltage) - np.polyval(fit, end - centre)
        if not step * charge > 0:
            raise MeasurementError(f"the kick at {kick:.4g} s did not move its node the way it was pushed")
        values.append(charge / step)
    return float(np.median(values))


def kick_response(time, voltage, control_time, control_voltage):
    """The kicked node less the control run's, on the kicked run's time points."""
    time, voltage = measure._waveform(time, voltage, 8)
    control_time, control_voltage = measure._waveform(control_time, control_voltage, 8)
    if time[0] < control_time[0] or time[-1] > control_time[-1]:
        raise MeasurementError("the control run does not span the kicked run")
    return voltage - np.interp(time, control_time, control_voltage)


# ---------------------------------------------------------------- ISF

def isf_samples(steps, charge, qmax):
    """Gamma at each kick: 2 pi times the phase step in cycles over dq / qmax."""
    steps = measure._array("phase steps", steps, 1)
    charge, qmax = measure._number("kick charge", charge), measure._number("qmax", qmax)
    if charge == 0 or qmax <= 0:
        raise MeasurementError("the kick charge must be non-zero and qmax positive")
    return 2 * np.pi * steps / (charge / qmax)


def isf_grid(phases, gamma, points=PHASES, harmonics=HARMONICS):
    """Gamma on points equal steps over one cycle, from a least-squares Fourier
    series through the kick samples. The kicks must cover the cycle."""
    phases = measure._array("kick phases", phases, 3)
    gamma = measure._array("ISF samples", gamma, 3)
    if phases.size != gamma.size:
        raise MeasurementError("kick phases and ISF samples differ in count")
    harmonics = min(harmonics, (phases.size - 1) // 3)
    if harmonics < 1:
        raise MeasurementError(f"{phases.size} kicks cannot fix one harmonic of the ISF")
    ordered = np.sort(phases % 1.0)
    gap = np.max(np.diff(np.append(ordered, ordered[0] + 1.0)))
    if gap > GAP:
        raise MeasurementError(f"the kicks leave {gap:.3f} of the cycle without a sample")
    grid = np.arange(points) / points
    return _fourier(grid, harmonics) @ np.linalg.lstsq(_fourier(phases, harmonics), gamma, rcond=None)[0]


def _fourier(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    return np.column_stack(columns)


def isf_figures(isf):
    """rms and dc value of an ISF sampled at equal steps over one cycle."""
    isf = measure._array("ISF", isf, 4)
    return float(np.sqrt(np.mean(isf ** 2))), float(np.mean(isf))


# ---------------------------------------------------------------- cyclostationary noise

def phase_psd(isf, white, flicker, qmax, offsets, count=1):
    """S_phi (rad^2/Hz) of count equal devices on one node, each with current
    noise white[k] + flicker[k, j] (A^2/Hz) at phase k of the cycle and offset j.
    White part: mean of Gamma^2 S_white over the cycle, the rms of the effective
    ISF Gamma * alpha. 1/f part: the dc value of Gamma sqrt(S_flicker) squared,
    because flicker is slow and one noise process is modulated over the cycle."""
    isf = measure._array("ISF", isf, 4)
    white = measure._array("white noise", white, 4)
    offsets = measure._array("offsets", offsets, 1)
    flicker = np.asarray(flicker, dtype=float)
    qmax = measure._number("qmax", qmax)
    if white.size != isf.size or flicker.shape != (isf.size, offsets.size):
        raise MeasurementError(f"noise of shape {white.shape} and {flicker.shape} does not match {isf.size} phases "
                               f"and {offsets.size} offsets")
    if not (np.all(np.isfinite(flicker)) and np.all(white >= 0) and np.all(flicker >= 0)):
        raise MeasurementError("noise densities must be finite and not negative")
    if qmax <= 0 or np.any(offsets <= 0) or count < 1:
        raise MeasurementError("qmax, the offsets and the device count must be positive")
    spread = np.mean(isf ** 2 * white)
    upconverted = np.mean(isf[:, None] * np.sqrt(flicker), axis=0) ** 2
    return count * (spread + upconverted) / (qmax ** 2 * (2 * np.pi * offsets) ** 2)


def split_noise(frequency, density, offsets, carrier):
    """White level (at the carrier) and 1/f excess at each offset of current
    noise densities density[k, :] (A^2/Hz) given on frequency."""
    frequency = measure._increasing("noise frequencies", frequency, 2)
    density = np.asarray(density, dtype=float)
    offsets = measure._array("offsets", offsets, 1)
    if density.ndim != 2 or density.shape[1] != frequency.size or not np.all(np.isfinite(density)):
        raise MeasurementError("noise densities do not match their frequencies or are not finite")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    if carrier > frequency[-1] or offsets.min() < frequency[0] or offsets.max() > frequency[-1]:
        raise MeasurementError("the noise runs do not span the offsets and the carrier")
    log_frequency = np.log(frequency)
    white = np.array([np.interp(math.log(carrier), log_frequency, row) for row in density])
    total = np.array([np.interp(np.log(offsets), log_frequency, row) for row in density])
    return white, np.clip(total - white[:, None], 0.0, None)


def shifted(isf, cycles):
    """An ISF sampled at equal steps over one cycle, delayed by cycles (a
    Fourier shift, exact for the band-limited fit)."""
    isf = measure._array("ISF", isf, 4)
    spectrum = np.fft.rfft(isf)
    orders = np.arange(spectrum.size)
    return np.fft.irfft(spectrum * np.exp(-2j * np.pi * orders * cycles), n=isf.size)


# ---------------------------------------------------------------- netlist

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def subcircuit(text, cell):
    """(pins, element lines) of one .subckt in a netlist, continuation lines joined."""
    lines, body, pins = re.sub(r"\n\+", " ", text).splitlines(), None, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            pins, body = words[2:], []
        elif body is not None and words[0].lower() == ".ends":
            return pins, body
        elif body is not None:
            body.append(words)
    raise MeasurementError(f"subcircuit {cell} is not in the netlist")


def instances(text, cell):
    """Instance names and pin nodes of cell in a SPICE level."""
    found = []
    for words in (line.split() for line in re.sub(r"\n\+", " ", text).splitlines()):
        if words and words[0][0].lower() == "x" and words[-1] == cell:
            found.append((words[0], words[1:-1]))
    return found


def line_devices(netlist, level, cell, kinds):
    """MOS devices of cell whose drain is on line a, with how many of each the
    oscillator holds on either line. Each is (words of its line, count, probe
    of each terminal: 'a' and the cell's own nodes map to cell 0, supplies to
    'vdd' or '0')."""
    pins, body = subcircuit(netlist, cell)
    if pins[:2] != ["a", "b"]:
        raise MeasurementError(f"{cell} does not begin with pins a and b")
    cells = instances(level, cell)
    first = [name for name, nodes in cells if nodes[:2] == ["a0", "b0"]]
    if not cells or len(first) != 1:
        raise MeasurementError(f"{cell} has no single instance on node 0 of the line")
    mos = [words for words in body if words[0][0].lower() == "x" and len(words) > 5
           and any(kind in words[5] for kind in ("nmos", "pmos"))]
    devices = []
    for kind in kinds:
        own = [words for words in mos if kind in words[5] and words[1] == "a"]
        mirrors = [words for words in mos if kind in words[5] and words[1] == "b"]
        if not own or len(mirrors) != len(own):
            raise MeasurementError(f"{cell} has {len(own)} {kind} devices on line a and {len(mirrors)} on line b")
        for words in own:
            probes = []
            for node in words[1:5]:
                if node in ("a", "b"):
                    probes.append(f"v(xosc.{node}0)")
                elif node == "vdd":
                    probes.append("vdd")
                elif node == "vss":
                    probes.append("0")
                elif node in pins:
                    raise MeasurementError(f"{cell} device {words[0]} has pin {node} on a terminal")
                else:
                    probes.append(f"v(xosc.{first[0]}.{node})")
            devices.append((words, 2 * len(cells), probes))
    return devices


def line_resistance(netlist):
    """Series resistance, self inductance and coupling of one line segment."""
    _, body = subcircuit(netlist, "rtw_seg")
    values = {words[0].lower(): words for words in body}
    try:
        resistance = spice_number(values["r1"][3])
        inductance = spice_number(values["l1"][3])
        coupling = spice_number(values["k1"][3])
    except (KeyError, IndexError) as error:
        raise MeasurementError(f"rtw_seg does not hold R1, L1 and K1 as expected: {error}") from error
    if not (resistance > 0 and inductance > 0 and 0 <= coupling < 1):
        raise MeasurementError("rtw_seg holds a resistance, inductance or coupling out of range")
    return resistance, inductance, coupling


def header_temperature(header):
    found = re.findall(r"^\s*\.temp\s+(\S+)", header, re.M | re.I)
    if len(found) != 1:
        raise MeasurementError(f"the corner header sets .temp {len(found)} times, once is needed")
    return spice_number(found[0])


# ---------------------------------------------------------------- noise decks

def noise_deck(title, device, biases, vdd, low, high):
    """A .noise deck with one copy of device (words of its netlist line) for each
    row of biases (terminal voltages d, g, s, b; None where the terminal sits on
    a supply). Each drain current is read through a 0 V source into a unit CCVS,
    so output k is the drain current noise in A/sqrt(Hz)."""
    supply = {"vdd": "vdd", "0": "0"}
    lines = [f"vdd vdd 0 {vdd}"]
    commands = []
    for copy, row in enumerate(biases):
        nodes = []
        for terminal, (probe, value) in enumerate(zip(device[2], row)):
            if probe in supply:
                nodes.append(supply[probe])
                continue
            node = f"n{copy}_{terminal}"
            held = f"h{copy}_{terminal}" if terminal == 0 else node
            lines.append(f"v{copy}_{terminal} {held} 0 dc {value:.6f} ac {1 if terminal == 0 else 0}")
            nodes.append(node)
        if device[2][0] in supply:
            raise MeasurementError(f"{device[0][0]} has its drain on a supply")
        lines += [f"vsense{copy} h{copy}_0 n{copy}_0 dc 0",
                  f"hout{copy} out{copy} 0 vsense{copy} 1",
                  f"x{copy} {' '.join(nodes)} {' '.join(device[0][5:])}"]
        commands += [f"noise v(out{copy}) v{copy}_0 dec {NOISE_POINTS} {low:.4g} {high:.4g}",
                     f"wrdata {ngspice.command_path(f'{title}_{copy}.dat')} noise{2 * copy + 1}.onoise_spectrum"]
    return ngspice.deck(title, [".options klu=0", *lines], ["set wr_singlescale", "set wr_vecnames", *commands])


def device_noise(device, biases, vdd, folder, title, low, high):
    """Drain current noise (A^2/Hz) of device at each bias row: (frequency, density[row, frequency])."""
    ngspice.run(noise_deck(title, device, biases, vdd, low, high), folder, title)
    frequency, rows = None, []
    for copy in range(len(biases)):
        table = ngspice.read_table(Path(folder) / f"{title}_{copy}.dat")
        names = [name for name in table if name != "frequency"]
        if "frequency" not in table or len(names) != 1:
            raise SimulationError(f"{title}_{copy}.dat does not hold one noise spectrum")
        if frequency is None:
            frequency = table["frequency"]
        elif table["frequency"].shape != frequency.shape or not np.allclose(table["frequency"], frequency):
            raise SimulationError(f"{title}_{copy}.dat has other frequencies than the first copy")
        rows.append(table[names[0]] ** 2)
    return frequency, np.array(rows)


def samples(time, table, reference, probes, at, points=PHASES):
    """Values of each probe at points equal phases of the cycle of reference
    (a line pair's difference) that opens last before at. Phase 0 is its rising
    zero crossing."""
    rising = measure.crossings(time, reference, 0.0, "rising")
    rising = rising[rising < at]
    if rising.size < 2:
        raise MeasurementError(f"no full line cycle before {at:.4g} s")
    moments = rising[-2] + (rising[-1] - rising[-2]) * np.arange(points) / points
    return {probe: np.interp(moments, time, oscillator._column(table, probe)) for probe in probes}


# ---------------------------------------------------------------- runs

def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _transient(name, circuit, probes, step, stop, folder):
    data = f"{name}.dat"
    commands = ngspice.transient(probes, step, stop, data) + ["rusage all"]
    ngspice.run(ngspice.deck(name, circuit, commands, includes=(oscillator.SPICE,)), folder, name)
    return ngspice.read_table(Path(folder) / data)


def isf_of_run(kicked, control, kicks, probes):
    """Figures of the kicked run against its control run: (frequency, qmax, ISF
    of node a0 on PHASES points, settling in cycles, probe values on the same
    points of the last cycle before the first kick)."""
    time = oscillator._column(kicked, "time")
    node = oscillator._column(kicked, "v(xosc.a0)")
    line = node - oscillator._column(kicked, "v(xosc.b0)")
    lead = kicks[0] - LEAD_CYCLES / oscillator.frequency(kicked, kicks[0] - 1e-9, kicks[0])
    if lead <= time[0]:
        raise MeasurementError("the run holds no unkicked cycles ahead of the first kick")
    frequency = oscillator.frequency(control, lead, oscillator._column(control, "time")[-1])

    crossings = [edges(oscillator._column(table, "time"),
                       oscillator._column(table, "v(ck0)") - oscillator._column(table, "v(ck4)"))[0]
                 for table in (kicked, control)]
    keep = [times[times >= lead] for times in crossings]
    steps, tau = fit_steps(keep[0], keep[1], kicks, 1 / frequency)
    control_time = oscillator._column(control, "time")
    control_line = oscillator._column(control, "v(xosc.a0)") - oscillator._column(control, "v(xosc.b0)")
    phases = kick_phases(control_time, control_line, kicks)
    amplitude = oscillator.swing(time, node, np.zeros_like(time), lead, kicks[0])
    # The kick's step is read on the node less the control run's, because a cubic through the
    # line's own swing misses by more than the 1 mV step once the tank is mostly cmim.
    response = kick_response(time, node, control_time, oscillator._column(control, "v(xosc.a0)"))
    qmax = node_capacitance(time, response, kicks) * amplitude
    isf = isf_grid(phases, isf_samples(steps, KICK_CHARGE, qmax))
    return frequency, qmax, isf, tau, samples(time, kicked, line, probes, kicks[0])


def noise_sources(devices, values, isf, qmax, frequency, vdd, folder, offsets, netlist):
    """S_phi of each source group at offsets, from the devices' noise at the
    bias values sampled over one cycle and the ISF of node a0. Every device
    of a group sits on some node k of the sixteen line nodes, whose ISF and
    bias waveform are those of node 0 delayed by k/16 of a cycle (the line is
    symmetric), so each adds the same S_phi as its copy on node a0."""
    low, high = min(offsets.min(), 1e3), max(offsets.max(), 3 * frequency)
    jobs = []
    for group, members in devices.items():
        for number, device in enumerate(members):
            biases = [[values[probe][phase] if probe.startswith("v(") else None for probe in device[2]]
                      for phase in range(PHASES)]
            jobs.append((group, device, biases, f"noise_{group}_{number}"))
    with ThreadPoolExecutor(WORKERS) as pool:
        spectra = list(pool.map(lambda job: device_noise(job[1], job[2], vdd, folder, job[3], low, high), jobs))

    sources = {}
    for (group, device, _, _), (noise_frequency, density) in zip(jobs, spectra):
        white, flicker = split_noise(noise_frequency, density, offsets, frequency)
        psd = phase_psd(isf, white, flicker, qmax, offsets, device[1])
        sources[group] = sources.get(group, 0.0) + psd

    # series resistance of the line: each segment's resistor noise as a Norton
    # current across the segment, into nodes k and k+1. The b line carries the
    # opposite current, so the differential inductance L (1 - K) sets it.
    resistance, inductance, coupling = line_resistance(netlist)
    temperature = header_temperature(ngspice.header().read_text()) + 273.15
    reactance = 2 * np.pi * frequency * inductance * (1 - coupling)
    current = 4 * BOLTZMANN * temperature * resistance / (resistance ** 2 + reactance ** 2)
    across = isf - shifted(isf, 1.0 / LINE_NODES)
    sources["line_r"] = phase_psd(across, np.full(PHASES, current), np.zeros((PHASES, offsets.size)), qmax, offsets,
                                  LINE_NODES)
    return sources


def phase_noise(vdd, band, vctrl, folder, offsets):
    """Phase noise of the free-running oscillator at band code band and control
    voltage vctrl, at the corner of $SIGNOFF_HEADER and $SIGNOFF_NETLIST, by
    source group at offsets (Hz). A model estimate: see the module text."""
    offsets = measure._array("offsets", offsets, 1)
    if np.any(offsets <= 0):
        raise MeasurementError("offsets must be positive")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = _children_cpu()
    netlist = ngspice.netlist().read_text()
    level = oscillator.SPICE.read_text()
    devices = {group: line_devices(netlist, level, cell, kinds) for group, (cell, kinds) in GROUPS.items()}
    bias_probes = sorted({probe for group in devices.values() for device in group for probe in device[2]
                          if probe.startswith("v(")})
    base = oscillator.oscillator(vdd, vctrl, [(0.0, band)]) + [f"istarta 0 xosc.a0 {START}", f"istartb xosc.b0 0 {START}"]
    taps = ["v(ck0)", "v(ck4)", "v(ck1)"]

    # frequency that places the kicks
    table = _transient("isf_start", base, taps, PRE_STEP, SETTLED, folder)
    estimate = oscillator.frequency(table, SETTLED - 1e-9, SETTLED)

    # kicked and control runs; the control's kicks carry no charge, so both runs take the same time steps
    kicks = kick_times(SETTLED + LEAD_CYCLES / estimate, estimate)
    stop = kicks[-1] + TAIL_CYCLES / estimate
    probes = sorted(set(taps + ["v(xosc.a0)", "v(xosc.b0)"] + bias_probes))
    step = 1 / (STEPS_PER_CYCLE * estimate)
    runs = [("isf_kicks", KICK_CHARGE), ("isf_control", 0.0)]
    with ThreadPoolExecutor(WORKERS) as pool:
        kicked, control = pool.map(lambda run: _transient(run[0], base + kick_source(kicks, run[1]), probes, step, stop,
                                                          folder), runs)
    turn = oscillator.rotation(control, vdd, kicks[0], kicks[-1])
    if not 40.0 <= turn <= 50.0:
        raise MeasurementError(f"CK1 follows CK0 by {turn:.1f} degrees: the wave does not run forward")
    frequency, qmax, isf, tau, values = isf_of_run(kicked, control, kicks, bias_probes)

    sources = noise_sources(devices, values, isf, qmax, frequency, vdd, folder, offsets, netlist)

    rms, dc = isf_figures(isf)
    notes = [f"model estimate: ISF of line node a0 from {KICKS} kicks of {KICK_CHARGE * 1e15:g} fC in the schematic "
             f"against an unkicked run (Gamma_rms {rms:.4f}, dc {dc:.5f}, settling {tau:.2f} cycles), device noise "
             f"from .noise at {PHASES} bias points of one cycle",
             *[f"not modelled: {text}" for text in UNMODELLED.values()]]
    return Oscillator(frequency=frequency, qmax=qmax, isf=isf, sources=sources,
                      cpu=_children_cpu() - start, notes=notes)
