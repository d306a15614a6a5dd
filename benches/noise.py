# ============================================================================
# noise.py  jitter budget bench: device noise shaped by the loop
# ============================================================================
"""The jitter is a model estimate from impulse sensitivity and device noise,
not a simulated random jitter."""
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import blocks, fits, isf, jitter, loopmath, measure, ngspice, oscillator, pump, report  # noqa: E402
from pllsim.report import cpu_minutes, note, say  # noqa: E402
from pllsim.model import FRACTION_BITS, mash_words  # noqa: E402

# ---------------------------------------------------------------- settings
TARGETS        = fits.TARGETS
FREF           = fits.FREF
PUMP_CODE      = 1                          # 50 uA, as the model bench
WORKERS        = 2
OFFSETS        = np.logspace(4, 8, 161)     # 10 kHz to 100 MHz
SWEEP          = "dec 20 1k 100g"
OSCILLATOR_AT  = 3.60e9                     # the one target whose oscillator noise is simulated
REFERENCE_DBC  = -150.0                     # assumed floor of the 125 MHz reference
MASH_STEPS     = 1 << 17
MASH_SKIP      = 64                         # words after reset
DITHER         = 1
DRIVER_WHITE   = (1e9, 1e10)                # span where a driver's noise is read as white
STATES         = {"off": (0, 0), "up": (1, 0), "both": (1, 1)}
DRIVERS        = {"div23": "out", "sg13g2_dfrbp_1": "Q"}  # FB, and UP or DN


# ---------------------------------------------------------------- noise runs

def noise_run(title, circuit, output, source, folder, name):
    """One .noise run on the sparse solver (KLU gives wrong noise). Returns
    (frequency, output noise density squared)."""
    commands = ["set wr_singlescale", "set wr_vecnames",
                f"noise {output} {source} {SWEEP}",
                "setplot noise1", "let density = onoise_spectrum * onoise_spectrum",
                f"wrdata {name}.txt density"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    ngspice.run(ngspice.deck(title, [".options sparse", *circuit], commands), folder, name)
    table = ngspice.read_table(folder / f"{name}.txt")
    frequency, density = jitter.table(name, table["frequency"], table["density"])
    return frequency, density


def pump_noise(vdd, vlock, state, folder):
    """Output current noise (A^2/Hz) of the pump and its bias with out held at
    vlock. A noiseless unit-gain sense of the holding source's current is the
    output, so no sense resistor adds its own noise."""
    up, down = STATES[state]
    bits = [vdd * ((PUMP_CODE >> bit) & 1) for bit in (2, 1, 0)]
    circuit = [f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}", f"vup up 0 {up * vdd}", f"vdn dn 0 {down * vdd}",
               f"vc2 code2 0 {bits[0]}", f"vc1 code1 0 {bits[1]}", f"vc0 code0 0 {bits[2]}",
               f"vhold hold 0 dc {vlock:.6g} ac 1", "vsense hold out 0", "hsense sense 0 vsense 1",
               "xbias en ibias vdd 0 cp_bias",
               "xcp up dn en out ibias code2 code1 code0 vdd 0 cp"]
    return noise_run(f"pump noise, {state}", circuit, "v(sense)", "vhold", folder, f"pump_{state}")


def filter_noise(vdd, vlock, resistance, load, folder):
    """VCTRL noise (V^2/Hz) of the filter cell's own resistors and switches, its
    input open to the pump node through the pump's output resistance (noiseless
    here, the pump's noise is its own source) and VCTRL loaded with the
    varactors."""
    circuit = [f"vdd vdd 0 {vdd}", "vpreset preset 0 0", "vsel1 sel1 0 0", f"vsel0 sel0 0 {vdd}",
               f"vbias bias 0 dc {vlock:.6g} ac 1", f"rpump bias in {resistance:.6g} noisy=0",
               "xlpf in vctrl preset sel1 sel0 vdd 0 lpf",
               f"cvaractor vctrl 0 {load:.6g}"]
    return noise_run("filter noise", circuit, "v(vctrl)", "vbias", folder, "lpf_noise")


def driver_noise(vdd, cell, output, folder):
    """Current noise (A^2/Hz, median over DRIVER_WHITE) and current of the
    inverter that drives output in cell, halfway through a rising edge: its
    gate low, the output held at VDD / 2."""
    _, lines = jitter.inverter_driver(ngspice.netlist().read_text(), cell, output)
    circuit = [*lines, f"vdd vdd 0 {vdd}", "vgate gate 0 0",
               f"vhold hold 0 dc {vdd / 2:.6g} ac 1", "vsense hold out 0", "hsense sense 0 vsense 1",
               f"xdriver gate out vdd 0 driver_{cell}"]
    frequency, density = noise_run(f"{cell} driver noise", circuit, "v(sense)", "vhold", folder, f"driver_{cell}")
    commands = ["op", "let drive = i(vsense)", "print drive"]
    log = ngspice.run(ngspice.deck(f"{cell} driver current", [".options sparse", *circuit], commands),
                      folder, f"driver_{cell}_op")
    found = ngspice.values(log)
    if "drive" not in found:
        raise measure.MeasurementError(f"the {cell} driver's current was not printed")
    white = density[(frequency >= DRIVER_WHITE[0]) & (frequency <= DRIVER_WHITE[1])]
    if white.size < 3:
        raise measure.MeasurementError("the driver's noise sweep does not reach its white span")
    return float(np.median(white)), found["drive"]


# ---------------------------------------------------------------- modulator

def modulator(target):
    """Input-referred phase of the modulator's own words at target."""
    ratio = target / FREF
    n_int = int(ratio)
    n_frac = round((ratio - n_int) * (1 << FRACTION_BITS))
    words = np.array(mash_words(n_int, n_frac, DITHER, MASH_STEPS + MASH_SKIP))[MASH_SKIP:]
    mean = n_int + (n_frac + 0.5 * DITHER) / (1 << FRACTION_BITS)
    return jitter.mash_input(16 + words, mean, FREF)


# ---------------------------------------------------------------- main

def main():
    vdd = ngspice.vdd()
    folder = ngspice.work_folder()
    low, high = oscillator.MARGIN, vdd - oscillator.MARGIN
    say("corner_vdd_v", vdd)

    # ------------------------------------------------------------ block runs
    with ThreadPoolExecutor(WORKERS) as pool:
        pumping = pool.submit(pump.currents, PUMP_CODE, folder / "pump")
        filtering = pool.submit(fits.filter_run, vdd, folder / "lpf")
        resetting = pool.submit(fits.pfd_run, vdd, folder / "pfd")
        dividing = pool.submit(fits.divider_run, vdd, folder / "div")
        levels, known, loads, _ = fits.tuning(pool, vdd, folder / "osc")
        currents = pumping.result()
        filter, _ = filtering.result()
        widths = resetting.result()
        latency = dividing.result()
    say("cpu_blocks_min", cpu_minutes(), 3)

    curves = {code: [measured[code] for measured in known] for code in known[0]}
    serving = blocks.search_bands(known[1], TARGETS)
    points = blocks.lock_points(levels, curves, serving, low, high)
    chosen = jitter.nearest_centre(points, 0.5 * (low + high))

    # pump on-time in lock: both on for the reset pulse, UP alone for the bleed's offset
    reset = 0.5 * (widths["up"] + widths["dn"])
    both_share = reset * FREF
    say("pfd_reset_ps", reset * 1e12)
    say("duty_reset_pct", both_share * 100)

    loops, varactors, shares_up, pump_r = {}, {}, {}, {}
    for target in TARGETS:
        point = chosen[target]
        icp, bleed = blocks.pump_at(currents, point.vlock)
        varactors[target] = blocks.capacitance_at(levels, loads, point.vlock)
        loaded = blocks.with_load(filter, varactors[target])
        loops[target] = jitter.Loop(loaded, icp, point.kvco, target / FREF, target, loopmath.SAMPLING_DELAY + latency)
        shares_up[target] = bleed / icp
        slope = abs(np.interp(point.vlock, currents["vctrl"], np.gradient(currents["bleed"], currents["vctrl"])))
        pump_r[target] = 1 / max(slope, 1e-15)
        figures = loopmath.loop_figures(loaded, icp, point.kvco, target / FREF, delay=loopmath.SAMPLING_DELAY + latency)
        tag = f"{target / 1e6:.0f}"
        say(f"band_{tag}", point.code)
        say(f"vlock_{tag}_v", point.vlock)
        say(f"kvco_{tag}_mhz_v", point.kvco / 1e6)
        say(f"icp_{tag}_ua", icp * 1e6)
        say(f"bw_{tag}_mhz", figures.bandwidth_hz / 1e6)
        say(f"duty_up_{tag}_pct", shares_up[target] * 100)
        say(f"pump_rout_{tag}_mohm", pump_r[target] / 1e6)

    # ------------------------------------------------------------ noise runs
    # The oscillator's run goes alone, because it keeps two simulators busy itself.
    with ThreadPoolExecutor(WORKERS) as pool:
        pumped = {(target, state): pool.submit(pump_noise, vdd, chosen[target].vlock, state,
                                               folder / f"pump_noise_{target / 1e6:.0f}")
                  for target in TARGETS for state in STATES}
        filtered = {target: pool.submit(filter_noise, vdd, chosen[target].vlock, pump_r[target], varactors[target],
                                        folder / f"lpf_noise_{target / 1e6:.0f}")
                    for target in TARGETS}
        driving = {cell: pool.submit(driver_noise, vdd, cell, output, folder / "driver")
                   for cell, output in DRIVERS.items()}
        pump_tables = {key: job.result() for key, job in pumped.items()}
        filter_tables = {target: job.result() for target, job in filtered.items()}
        drivers = {cell: job.result() for cell, job in driving.items()}
    measured = chosen[OSCILLATOR_AT]
    ring = isf.phase_noise(vdd, measured.code, measured.vlock, folder / "isf", OFFSETS)

    # FB rising edges drive the DN flop; UP and DN rise from their own flops
    edges = {"fb": ("div23", folder / "div" / "latency.dat", "v(fb)", fits.DIVIDER_START),
             "up": ("sg13g2_dfrbp_1", folder / "pfd" / "pfd.dat", "v(up)", 0.0),
             "dn": ("sg13g2_dfrbp_1", folder / "pfd" / "pfd.dat", "v(dn)", 0.0)}
    sigmas = {}
    for name, (cell, path, probe, after) in edges.items():
        table = ngspice.read_table(path)
        duration = jitter.rise_time(table["time"], table[probe], vdd, after)
        sigmas[name] = jitter.edge_jitter(*drivers[cell], duration)
        say(f"{name}_edge_ps", duration * 1e12)
        say(f"{name}_edge_jitter_fs", sigmas[name] * 1e15)
    for cell, (psd, current) in drivers.items():
        say(f"{cell}_driver_noise_pa_rthz", np.sqrt(psd) * 1e12)
        say(f"{cell}_driver_current_ua", abs(current) * 1e6)
    pfd_sigma = np.hypot(sigmas["up"], sigmas["dn"])

    say("osc_frequency_ghz", ring.frequency / 1e9, 6)
    say("osc_band", measured.code)
    say("osc_vctrl_v", measured.vlock)
    say("osc_cpu_min", ring.cpu / 60, 3)
    free = np.sum([source.psd for source in jitter.oscillator_sources(ring, OFFSETS)], axis=0)
    for offset in (1e5, 1e6, 1e7):
        say(f"osc_free_{offset / 1e3:.0f}khz_dbc_hz", float(jitter.dbc(np.interp(offset, OFFSETS, free))), 4)
    say("reference_floor_dbc_hz", REFERENCE_DBC)

    # ------------------------------------------------------------ budget
    budgets = {}
    for target in TARGETS:
        frequency, off = pump_tables[(target, "off")]
        up = pump_tables[(target, "up")][1]
        both = pump_tables[(target, "both")][1]
        mixed = jitter.pump_average(off, up, both, shares_up[target], both_share)
        sources = jitter.oscillator_sources(ring, OFFSETS, target)
        sources += [jitter.Source("pump", "current", frequency, mixed),
                    jitter.Source("filter", "control", *filter_tables[target]),
                    jitter.flat("divider", "input", jitter.sampled_white(sigmas["fb"], FREF)),
                    jitter.flat("pfd", "input", jitter.sampled_white(pfd_sigma, FREF)),
                    jitter.flat("reference", "input", jitter.reference_floor(REFERENCE_DBC)),
                    modulator(target)]
        budgets[target] = jitter.budget(sources, loops[target], OFFSETS)
        tag = f"{target / 1e6:.0f}"
        say(f"pump_noise_{tag}_pa_rthz", np.sqrt(np.interp(1e6, frequency, mixed)) * 1e12)
        say(f"filter_noise_{tag}_nv_rthz", np.sqrt(np.interp(1e6, *filter_tables[target])) * 1e9)
        say(f"rms_jitter_{tag}_ps", budgets[target].jitter * 1e12, 4)

    target, result = jitter.worst(budgets)
    say("worst_target_mhz", target / 1e6)
    for name, share in result.shares.items():
        say(f"jitter_share_{name}_pct", share, 4)
    say("rms_jitter_ps", result.jitter * 1e12, 4)
    note("rms_jitter_ps is a model estimate from impulse sensitivity, .noise of the blocks and an assumed "
         f"reference floor of {REFERENCE_DBC:g} dBc/Hz, integrated from 10 kHz to 62.5 MHz, "
         "not a simulated random jitter")
    note(f"the oscillator's noise is simulated at the {OSCILLATOR_AT / 1e9:.2f} GHz lock point only and scaled by "
         "the square of the frequency for the other targets")
    note("the divider and the PFD count the noise of their output drivers over each rising edge alone, "
         "not that of the stages ahead of them")
    for text in ring.notes:
        note(f"oscillator: {text}")

    # ------------------------------------------------------------ table for the plot
    shown = budgets[OSCILLATOR_AT]
    with open(folder / "noise_by_source.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        names = list(shown.spectra)
        writer.writerow(["offset_hz", *[f"{name}_dbc_hz" for name in names], "total_dbc_hz"])
        columns = [jitter.dbc(shown.spectra[name]) for name in names] + [jitter.dbc(shown.total)]
        for index, offset in enumerate(shown.offsets):
            writer.writerow([f"{offset:.6g}", *[f"{column[index]:.3f}" for column in columns]])

    say("cpu_min", cpu_minutes(), 3)


if __name__ == "__main__":
    report.run(main, "noise")
