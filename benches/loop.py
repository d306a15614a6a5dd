# ============================================================================
# loop.py  closed-loop bench: settling runs, model and ten transistor cycles
# ============================================================================
"""Command bench `loop`. It prints its figures as 'name = value' lines and exits non-zero
when any run or measurement fails."""
import os
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import closedloop, detector, divider, measure, model, ngspice, oscillator, pump, report  # noqa: E402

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
STEP         = 1e-9             # reference step of the transistor cycles
NEAR_BANDS   = (13, 12, 11, 10, 9, 8, 7, 6, 5, 4, 3, 2, 1)  # descending, so each band step switches few bits on
FIT_POINTS   = 4
LOAD_SPAN    = 0.06             # varactor load taken this far either side of the lock voltage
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
    NEAR_BANDS. It stands in for the band search of the logic, which is not part of this bench."""
    run = oscillator.sweep(vdd, vdd / 2, list(NEAR_BANDS), folder, "probe")
    middle = {result["code"]: result["frequency"] for result in run}
    band = min(middle, key=lambda code: abs(middle[code] - target))
    if band in (NEAR_BANDS[0], NEAR_BANDS[-1]):
        raise RuntimeError(f"band {band}, at the end of the bands swept ({NEAR_BANDS}), lies nearest the target")
    return band, middle[band]


def oscillator_run(vdd, level, band, folder):
    return oscillator.sweep(vdd, level, [band], folder, f"fit_{level:.3f}")[0]["frequency"]


def oscillator_fit(frequencies, levels, target):
    """Quadratic of the chosen band over the window; the band must reach the target."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not frequencies.min() < target < frequencies.max():
        raise RuntimeError(f"the chosen band spans {frequencies.min():.4e}-{frequencies.max():.4e} Hz, "
                           f"missing the target {target:.4e} Hz")
    return oscillator.fit(levels, frequencies)


def lock_voltage(coefficients, target, vdd):
    """vctrl at which the fitted curve reaches the target, inside the pump window."""
    roots = np.roots(np.polysub(coefficients, [target]))
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and oscillator.MARGIN <= root.real <= vdd - oscillator.MARGIN]
    if len(inside) != 1:
        raise RuntimeError(f"the fitted curve reaches {target:.4e} Hz at {len(inside)} points in the window")
    return inside[0]


def varactor_fit(vdd, band, vlock, v0, folder):
    """C(vctrl) = cv0 exp(cvk (vctrl - v0)) through the loads either side of the lock voltage."""
    levels = [vlock - LOAD_SPAN, vlock, vlock + LOAD_SPAN]
    loads = model.varactor_load(vdd, band, levels, folder)
    slope, intercept = np.polyfit(np.array(levels) - v0, np.log(loads), 1)
    return float(np.exp(intercept)), float(slope), loads


def pump_fit(vlock, folder):
    """Pump current (A) at the lock voltage and the bleed as a share of it."""
    currents = pump.currents(PUMP_CODE, folder)
    up, down, bleed = (float(np.interp(vlock, currents["vctrl"], currents[name])) for name in ("up", "down", "bleed"))
    return 0.5 * (up + down), bleed / (0.5 * (up + down))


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
        running = [pool.submit(oscillator_run, vdd, level, band, folder / "osc") for level in levels]
        frequencies = np.array([job.result() for job in running])
        coefficients = oscillator_fit(frequencies, levels, target)
        vlock = lock_voltage(coefficients, target, vdd)
        loading = pool.submit(varactor_fit, vdd, band, vlock, v0, folder / "varactor")
        pumping = pool.submit(pump_fit, vlock, folder / "pump")
        division = dividing.result()
        top = [job.result() for job in timing]
        taps = presetting.result()
        values = filtering.result()
        reset = detecting.result()
        cv0, cvk, loads = loading.result()
        icp, bleed = pumping.result()

    f0 = float(np.polyval(coefficients, v0))
    k1 = float(np.polyval(np.polyder(coefficients), v0))
    k2 = float(coefficients[0])
    kvco_lock = float(np.polyval(np.polyder(coefficients), vlock))
    treset = float(reset.overlap[int(np.argmin(np.abs(reset.offsets)))])
    say("band", band)
    say("f_probe_ghz", f_probe / 1e9)
    say("f_mid_ghz", f0 / 1e9)
    say("kvco_mid_mhz_per_v", k1 / 1e6)
    say("kvco_lock_mhz_per_v", kvco_lock / 1e6)
    say("fit_worst_error_mhz", float(np.max(np.abs(np.polyval(coefficients, levels) - frequencies))) / 1e6)
    say("fit_lock_v", vlock)
    say("varactor_load_lock_pf", loads[1] * 1e12)
    say("varactor_load_low_pf", loads[0] * 1e12)
    say("varactor_load_high_pf", loads[2] * 1e12)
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
    base = replace(model.Loop(), f0=f0, v0=v0, k1=k1, k2=k2, cv0=cv0, cvk=cvk, latency=division.latency, fref=FREF,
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

    # ------------------------------------------------------------ settling runs and ten cycles, side by side
    # The cycles start from the model's lock state: on the transistor blocks the lock point
    # differs only by the detector's offset, which the 1 ns step dwarfs.
    model_lock = predicted[0]
    lock = closedloop.Lock(band=band, code=PUMP_CODE, n_int=N_INT, n_frac=N_FRAC, dither=DITHER,
                           pump=model_lock.final_pump, vctrl=model_lock.final_vctrl, c1=model_lock.final_c1,
                           offset=model_lock.lock_offset)
    transistor = replace(base, phase_error=PHASE_ERROR, stop=stop, transistors=model.BLOCKS, c1_node="xlpf.c1")
    with Phase("loop"), ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(model.run, replace(transistor, phase_error=sign * PHASE_ERROR),
                            folder / f"settle_{'plus' if sign > 0 else 'minus'}", header=ngspice.header(),
                            netlist=[ngspice.netlist()], minutes=40) for sign in signs]
        cycling = pool.submit(closedloop.cycles, lock, folder / "cycles", kvco_lock, STEP, vdd)
        settled = [job.result() for job in jobs]
        result = cycling.result()

    write_transient(folder / "lock_transient.csv", settled[0])
    for sign, run in zip(signs, settled):
        tag = "plus" if sign > 0 else "minus"
        say(f"settle_{tag}_us", run.settle * 1e6)
        say(f"settle_{tag}_peak_ns", run.peak * 1e9)
        say(f"settle_{tag}_initial_error_ns", run.initial_error * 1e9)
        say(f"settle_{tag}_points", run.points)
    say("settle_us", max(run.settle for run in settled) * 1e6)
    say("lock_vctrl_v", settled[0].final_vctrl)
    say("lock_offset_ns", settled[0].lock_offset * 1e9)
    say("model_lock_offset_ns", model_lock.lock_offset * 1e9)
    print("# settle_err_pct, peak_err_pct: all-behavioural model runs against the settling runs on transistor "
          "PFD, pump, bias and filter, worse of the two signs of the step")
    say("settle_err_pct", measure.model_error_pct([run.settle for run in predicted], [run.settle for run in settled]))
    say("peak_err_pct", measure.model_error_pct([run.peak for run in predicted], [run.peak for run in settled]))

    checks, correction = result.checks, result.correction
    for index in range(checks.counts.size):
        print(f"cycle {index}: count {checks.counts[index]} for {checks.expected[index]}, "
              f"phase error {checks.errors[index] * 1e9:+.3f} ns, pump step {checks.vctrl_steps[index] * 1e3:+.2f} mV, "
              f"less quantisation {correction.errors[index] * 1e9:+.3f} ns, "
              f"change {correction.change[index] * 1e12:+.1f} ps for {correction.predicted[index] * 1e12:+.1f} ps")
    say("cycles_anchor_ns", result.anchor * 1e9)
    say("cycles_start_ghz", result.start_frequency / 1e9)
    say("vctrl_start_v", result.vctrl_start)
    say("cycles_rotation_deg", result.rotation)
    say("cycles_ok", result.cycles_ok)
    say("cycles_count_ok", int(np.count_nonzero(checks.count_ok)))
    say("cycles_sign_ok", int(np.count_nonzero(checks.sign_ok)))
    say("cycles_toward_ok", int(np.count_nonzero(correction.ok)))
    for name, watts in result.power.items():
        say(f"power_{name}_mw", watts * 1e3)
    say("power_mw", sum(result.power.values()) * 1e3)
    say("bench_wall_s", clock.monotonic() - start, 4)
    say("cpu_min", Phase._children() / 60, 4)


if __name__ == "__main__":
    report.run(main, "loop")
