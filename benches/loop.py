# ============================================================================
# loop.py  closed-loop bench on transistors and the model
# ============================================================================
import os
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import blocks, closedloop, detector, divider, fits, flow, measure, model, ngspice, oscillator, pump, report  # noqa: E402

# ---------------------------------------------------------------- settings
N_INT        = 28
N_FRAC       = 838861           # 0.8 x 2^20: N = 28.8, 3.6 GHz
DITHER       = 1
PUMP_CODE    = 1                # 50 uA, the code the filter is solved for
FREF         = 125e6
PHASE_ERROR  = 2e-9             # start of the settling runs, each sign
MODEL_STOP   = 6e-6
AFTER_SETTLE = 2e-6             # settling runs stop this long after the model's later settling, so the
                                # last quarter that sets the final value lies past the slow tail
PROBE_BANDS  = tuple(range(13, 0, -1))  # descending, so each band step switches few bits on
FIT_POINTS   = 3
# The varactor gates still pull the frequency down by about 1 MHz between 15 and 25 ns at fast, so the
# settled fits read their two windows from 25 ns.
FIT_FIRST    = 25e-9
WORKERS      = 3


def say(name, value, digits=6):
    report.say(name, value, digits)


class Phase:
    """Wall and child CPU time of one phase of the bench, printed when it ends."""

    def __init__(self, name):
        self.name = name

    def __enter__(self):
        self.wall = clock.monotonic()
        self.cpu = self._children()
        return self

    def __exit__(self, *exception):
        if exception[0] is None:
            say(f"{self.name}_wall_s", clock.monotonic() - self.wall, 4)
            say(f"{self.name}_cpu_s", self._children() - self.cpu, 4)

    @staticmethod
    def _children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------- block fits

def band_probe(vdd, target, folder):
    """The band whose frequency at mid window lies nearest the target, from one run through
    PROBE_BANDS. It stands in for the band search of the logic, which is not part of this bench."""
    run = oscillator.sweep(vdd, vdd / 2, list(PROBE_BANDS), folder, "probe")
    middle = {result["code"]: result["frequency"] for result in run}
    band = min(middle, key=lambda code: abs(middle[code] - target))
    if band in (PROBE_BANDS[0], PROBE_BANDS[-1]):
        raise RuntimeError(f"band {band}, at the end of the bands swept ({PROBE_BANDS}), lies nearest the target")
    return band, middle[band]


def oscillator_fit(levels, frequencies, target, vdd):
    """Cubic of the chosen band through the settled runs, rising over the window."""
    coefficients = oscillator.fit(levels, frequencies, order=len(levels) - 1)
    low, high = oscillator.MARGIN, vdd - oscillator.MARGIN
    if np.any(np.polyval(np.polyder(coefficients), np.linspace(low, high, 61)) <= 0):
        raise RuntimeError("the chosen band does not rise over the whole window")
    if not np.polyval(coefficients, low) < target < np.polyval(coefficients, high):
        raise RuntimeError(f"the chosen band misses the target {target:.4e} Hz")
    return coefficients


def lock_voltage(coefficients, target, vdd):
    """vctrl at which the fitted curve reaches the target, inside the pump window."""
    roots = np.roots(np.polysub(coefficients, [target]))
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and oscillator.MARGIN <= root.real <= vdd - oscillator.MARGIN]
    if len(inside) != 1:
        raise RuntimeError(f"the fitted curve reaches {target:.4e} Hz at {len(inside)} points in the window")
    return inside[0]


def pump_fit(vlock, folder):
    """Pump current (A) at the lock voltage and the bleed as a share of it."""
    currents = pump.currents(PUMP_CODE, folder)
    up, down, bleed = (float(np.interp(vlock, currents["vctrl"], currents[name])) for name in ("up", "down", "bleed"))
    return 0.5 * (up + down), bleed / (0.5 * (up + down))


def quasi_static_netlist(folder):
    """The corner's netlist with every varactor on rfmode=0."""
    source = ngspice.netlist()
    text = source.read_text()
    count = text.count("rfmode=1")
    if count == 0:
        raise ngspice.SimulationError(f"{source} holds no varactor on rfmode=1")
    path = folder / "netlist_rfmode0.spice"
    path.write_text(text.replace("rfmode=1", "rfmode=0"))
    return path, count


def write_transient(path, settled):
    """Timing error at each REF edge of the settling run, for the lock transient plot."""
    with open(path, "w") as handle:
        handle.write("time_us,error_ns\n")
        for edge, error in zip(settled.ref_edges, settled.timing_error):
            handle.write(f"{edge * 1e6:.6f},{error * 1e9:.5f}\n")


def main():
    start = clock.monotonic()
    vdd = ngspice.vdd()
    folder = ngspice.work_folder()
    target = (N_INT + (N_FRAC + 0.5 * DITHER) / 2**20) * FREF
    v0 = vdd / 2
    levels = list(np.linspace(oscillator.MARGIN, vdd - oscillator.MARGIN, FIT_POINTS))

    # The fits and the ten transistor cycles run the varactors on rfmode=0 together, because
    # rfmode=1 takes the ten cycles at fast past the run's limit. The osc, startup, varactor
    # and noise benches hold rfmode=1.
    quasi_static, varactors = quasi_static_netlist(folder)
    os.environ["SIGNOFF_NETLIST"] = str(quasi_static)
    say("rfmode0_varactors", varactors)

    # ------------------------------------------------------------ block fits
    with Phase("fits"), ThreadPoolExecutor(WORKERS) as pool:
        probing = pool.submit(band_probe, vdd, target, folder / "osc")
        dividing = pool.submit(divider.fit, folder / "div", vdd)
        # The word timing at the top band's rate is run at the process extremes only.
        timing = [pool.submit(divider.run, divider.TOP_WORDS, folder / "div", vdd, divider.TOP, delay,
                              f"top_{delay * 1e12:.0f}ps") for delay in divider.WORD_DELAYS
                  if os.environ.get("SIGNOFF_CORNER") != "tt"]
        presetting = pool.submit(pump.preset, folder / "preset")
        filtering = pool.submit(model.filter_values, folder / "filter")
        detecting = pool.submit(detector.run, folder / "pfd", detector.SHORT, vdd)
        band, f_probe = probing.result()
        running = [pool.submit(fits.settled_run, vdd, level, band, folder / "osc", f"fit_{index}",
                               closedloop.OPTIONS, first=FIT_FIRST) for index, level in enumerate(levels)]
        settled = [job.result() for job in running]
        frequencies = np.array([run[0] for run in settled])
        loads = np.array([run[2] for run in settled])
        guess = lock_voltage(oscillator_fit(levels, frequencies, target, vdd), target, vdd)

        # The lock run sits on the guess, and the cubic through all four runs gives the lock voltage.
        lock_run = pool.submit(fits.settled_run, vdd, guess, band, folder / "osc", "lock",
                               closedloop.OPTIONS, first=FIT_FIRST).result()
        f_guess, f_guess_early, load_guess, _ = lock_run
        coefficients = oscillator_fit(levels + [guess], np.append(frequencies, f_guess), target, vdd)
        vlock = lock_voltage(coefficients, target, vdd)
        cv0, cvk, load_lock = blocks.exponential_load(levels, loads, vlock, v0)
        pumping = pool.submit(pump_fit, vlock, folder / "pump")
        division = dividing.result()
        top = [job.result() for job in timing]
        taps = presetting.result()
        values = filtering.result()
        reset = detecting.result()
        icp, bleed = pumping.result()

    f0 = float(np.polyval(coefficients, v0))
    derivatives = [float(np.polyval(np.polyder(coefficients, order), v0)) for order in (1, 2, 3)]
    k1, k2, k3 = derivatives[0], derivatives[1] / 2, derivatives[2] / 6
    kvco_lock = float(np.polyval(np.polyder(coefficients), vlock))
    treset = float(reset.overlap[int(np.argmin(np.abs(reset.offsets)))])
    say("band", band)
    say("f_probe_ghz", f_probe / 1e9)
    for index, (level, run) in enumerate(zip(levels, settled)):
        say(f"fit_{index}_v", level)
        say(f"fit_{index}_ghz", run[0] / 1e9, 7)
        say(f"fit_{index}_drift_mhz", (run[0] - run[1]) / 1e6)
        say(f"varactor_load_{index}_pf", run[2] * 1e12)
        say(f"fit_{index}_points", run[3][0])
        say(f"fit_{index}_cpu_s", run[3][1], 4)
    say("lock_run_v", guess)
    say("lock_run_offset_mhz", (f_guess - target) / 1e6)
    say("lock_run_drift_mhz", (f_guess - f_guess_early) / 1e6)
    say("varactor_load_lock_run_pf", load_guess * 1e12)
    say("lock_run_points", lock_run[3][0])
    say("lock_run_cpu_s", lock_run[3][1], 4)
    say("f_mid_ghz", f0 / 1e9)
    say("kvco_mid_mhz_per_v", k1 / 1e6)
    say("kvco_lock_mhz_per_v", kvco_lock / 1e6)
    say("fit_lock_v", vlock)
    say("varactor_load_lock_pf", load_lock * 1e12)
    for name, value in values.items():
        say(f"filter_{name}", value * (1e12 if name.startswith("c") else 1e-3))
    say("pump_lock_ua", icp * 1e6)
    say("pump_bleed_pct", bleed * 100)
    say("pfd_reset_ps", treset * 1e12)
    say("divider_latency_ns", division.latency * 1e9)
    say("divider_counts_ok", division.counts_ok)
    for delay, run in zip(divider.WORD_DELAYS, top):
        say(f"divider_top_{delay * 1e12:.0f}ps_counts_ok", run.counts_ok)
        say(f"divider_top_{delay * 1e12:.0f}ps_counts", run.counts.size)
    vpreset = float(taps["mid"])
    say("preset_mid_v", vpreset)

    # ------------------------------------------------------------ model, both signs of the phase step
    base = replace(model.Loop(), f0=f0, v0=v0, k1=k1, k2=k2, k3=k3, cv0=cv0, cvk=cvk, latency=division.latency, fref=FREF,
                   n_int=N_INT, n_frac=N_FRAC, dither=DITHER, code=PUMP_CODE, vctrl0=vpreset, vdd=vdd)
    behavioural = replace(base, icp=icp, bleed=bleed, treset=treset, filter=values, stop=MODEL_STOP)
    signs = (1, -1)
    with Phase("model"), ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(model.run, replace(behavioural, phase_error=sign * PHASE_ERROR),
                            folder / f"model_{'plus' if sign > 0 else 'minus'}") for sign in signs]
        predicted = [job.result() for job in jobs]
    for sign, result in zip(signs, predicted):
        tag = "plus" if sign > 0 else "minus"
        say(f"model_{tag}_settle_us", result.settle * 1e6)
        say(f"model_{tag}_peak_ns", result.peak * 1e9)
    stop = max(result.settle for result in predicted) + AFTER_SETTLE

    # ------------------------------------------------------------ start of the ten cycles
    # VCTRL jumps as the oscillation builds up and the varactors' charge moves onto the filter.
    # The held oscillator and filter give that jump, and the run starts VCTRL below the pump
    # and C1 nodes by it, so the filter is in balance once the oscillator runs. The whole loop
    # held up to the release then sets the common level on the oscillator's frequency there,
    # and the lock voltage of the predictions is VCTRL where that level puts it.
    # The held oscillator and filter run on to the end of the cycles as well, because its
    # frequency at fixed VCTRL still falls there and the predictions carry that drift.
    model_lock = predicted[0]
    settled = closedloop.Lock(band=band, code=PUMP_CODE, n_int=N_INT, n_frac=N_FRAC, dither=DITHER,
                              pump=vlock, vctrl=vlock, c1=vlock, offset=model_lock.lock_offset)
    with Phase("hold"), ThreadPoolExecutor(2) as pool:
        first = pool.submit(closedloop.hold_run, settled, folder / "hold", vdd, "hold_0", False).result()
        balanced = replace(settled, vctrl=vlock - first.jump)
        drifting = pool.submit(closedloop.drift_run, balanced, folder / "hold", vdd, closedloop.run_stop(balanced))
        second = pool.submit(closedloop.hold_run, balanced, folder / "hold", vdd, "hold_1").result()
        drift = drifting.result()
    shift = -(second.frequency - target) / kvco_lock
    lock = replace(balanced, pump=vlock + shift, c1=vlock + shift, vctrl=vlock + shift - first.jump)
    vstart = second.pin + shift
    say("hold_jump_mv", first.jump * 1e3)
    say("hold_offset_mhz", (second.frequency - target) / 1e6)
    say("hold_vctrl_v", second.pin)
    say("hold_slope_mv_per_ns", second.slope * 1e-6)
    say("hold_jump_left_mv", second.jump * 1e3)
    say("cycles_lock_v", vstart)
    say("cycles_pump_v", lock.pump)
    say("cycles_vctrl_v", lock.vctrl)

    # ------------------------------------------------------------ settling runs and ten cycles, side by side
    transistor = replace(base, phase_error=PHASE_ERROR, stop=stop, transistors=model.BLOCKS, c1_node="xlpf.c1")
    with Phase("loop"), ThreadPoolExecutor(WORKERS) as pool:
        cycling = pool.submit(closedloop.cycles, lock, folder / "cycles", kvco_lock, vstart, drift,
                              closedloop.STEPS, vdd)
        jobs = [pool.submit(model.run, replace(transistor, phase_error=sign * PHASE_ERROR),
                            folder / f"settle_{'plus' if sign > 0 else 'minus'}", header=ngspice.header(),
                            netlist=[ngspice.netlist()], minutes=40) for sign in signs]
        result = cycling.result()
        comparing = pool.submit(closedloop.model_cycles, behavioural, settled, folder / "model_cycles",
                                result.first_index)
        settled = [job.result() for job in jobs]
        mirrored = comparing.result()

    write_transient(folder / "lock_transient.csv", settled[0])
    for sign, run in zip(signs, settled):
        tag = "plus" if sign > 0 else "minus"
        say(f"settle_{tag}_us", run.settle * 1e6)
        say(f"settle_{tag}_peak_ns", run.peak * 1e9)
        say(f"settle_{tag}_initial_error_ns", run.initial_error * 1e9)
        say(f"settle_{tag}_points", run.points)
        for name, value in ngspice.statistics((folder / f"settle_{tag}" / "loop.log").read_text()).items():
            say(f"settle_{tag}_{name}", value, 6)
    say("settle_us", max(run.settle for run in settled) * 1e6)
    say("lock_vctrl_v", settled[0].final_vctrl)
    say("lock_offset_ns", settled[0].lock_offset * 1e9)
    say("model_lock_offset_ns", model_lock.lock_offset * 1e9)
    say("model_lock_vctrl_v", model_lock.final_vctrl)
    print("# settle_err_pct, peak_err_pct: all-behavioural model runs against the settling runs on transistor "
          "PFD, pump, bias and filter, worse of the two signs of the step")
    say("settle_err_pct", measure.model_error_pct([run.settle for run in predicted], [run.settle for run in settled]))
    say("peak_err_pct", measure.model_error_pct([run.peak for run in predicted], [run.peak for run in settled]))

    # ------------------------------------------------------------ ten cycles
    checks, correction = result.checks, result.correction
    print(f"# ten cycles on transistors: REF {closedloop.STEPS[0] * 1e9:+.0f} ns from the first edge, "
          f"{closedloop.STEPS[1] * 1e9:+.0f} ns more from edge {closedloop.SECOND_AFTER}; VCTRL read at "
          f"{result.pin}, the oscillator's pin")
    for index in range(checks.counts.size):
        print(f"cycle {index}: count {checks.counts[index]} for {checks.expected[index]}, "
              f"phase error {checks.errors[index] * 1e9:+.3f} ns, VCTRL slope change "
              f"{checks.kinks[index] * 1e-6:+.3f} mV/ns, FB moves {correction.change[index] * 1e12:+.1f} ps "
              f"for {correction.predicted[index] * 1e12:+.1f} ps, model {mirrored.change[index] * 1e12:+.1f} ps")
    say("cycles_anchor_ns", result.anchor * 1e9)
    say("cycles_first_ref_ns", result.first_ref * 1e9)
    say("cycles_start_ghz", result.start_frequency / 1e9, 7)
    say("cycles_start_offset_mhz", correction.start_offset / 1e6)
    say("cycles_drift_last_mhz", result.drift[-1] / 1e6)
    say("vctrl_start_v", result.vctrl_start)
    say("cycles_kink_floor_mv_per_ns", result.kink_floor * 1e-6)
    say("cycles_rotation_deg", result.rotation)
    say("cycles_ok", result.cycles_ok)
    say("cycles_count_ok", int(np.count_nonzero(checks.count_ok)))
    say("cycles_sign_ok", int(np.count_nonzero(checks.sign_ok)))
    say("cycles_agree_ok", int(np.count_nonzero(correction.agree)))
    print("# cycles_model_err_pct: all-behavioural model from the same lock state, steps and modulator words "
          "against the ten transistor cycles, worst cycle's FB movement")
    say("cycles_model_err_pct", measure.change_error_pct(mirrored.change, correction.change))
    say("cycles_model_err_ps", float(np.max(np.abs(mirrored.change - correction.change))) * 1e12)
    for name, value in result.statistics.items():
        say(f"cycles_{name}", value, 6)
    for name, watts in result.power.items():
        say(f"power_{name}_mw", watts * 1e3)
    # The logic's share is the routed netlist's figure that the flow bench commits and checks.
    logic_mw = flow.read_power_file()
    say("power_logic_mw", logic_mw)
    say("power_mw", flow.supply_sum_mw(result.power, logic_mw))
    say("bench_wall_s", clock.monotonic() - start, 4)
    say("cpu_min", Phase._children() / 60, 4)


if __name__ == "__main__":
    report.run(main, "loop")
