# ============================================================================
# spur.py  reference spur bench on transistor pump and filter
# ============================================================================
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import closedloop, detector, fits, measure, model, ngspice, oscillator, pump, refspur, report  # noqa: E402
from pllsim.report import cpu_minutes, say  # noqa: E402

# ---------------------------------------------------------------- settings
# An integer ratio holds the reference line alone. The pump's charge in each cycle is set by
# the bleed whatever the ratio, so a running modulator leaves the 125 MHz line as it is, adds
# fractional lines beside it, and its first words kick the phase by over a VCO period, which the
# loop's slow tail would need microseconds to settle.
FREF        = 125e6
N_INT       = 29                # 3.625 GHz
N_FRAC      = 0
DITHER      = 0
PUMP_CODE   = 1                 # 50 uA, the code the filter is solved for
FIRST_BAND  = {"tt": 7, "slow": 4, "fast": 10}   # bands that serve 3.60 GHz in the osc bench
BAND_TRIES  = 3
SPAN        = 0.1               # settled runs this far either side of mid window
# The gain runs are read earlier than the loop bench's fits, which takes them from 33 to 15 ns.
# At tt, windows at 10 and 14 ns moved the gain by 0.4 % and the varactor load by 1.5 % against the
# full-length runs, and these windows move them by 0.04 % and 0.7 to 1.2 % more.
GAIN_FIRST  = 8e-9
GAIN_APART  = 3e-9
GAIN_STEP   = 12e-9
# The gain runs are timed on rising edges alone: under mismatch the half periods of ck0 - ck4
# differ, and a 1 ns window timed on both edges read up to 5 MHz off.
# The transistor PFD and pump lock REF further ahead of FB than the bleed's share of a period.
# The loop starts at the lock point of a short charge sweep around it, because its slow tail
# would take microseconds to move there.
LOCK_SWEEP  = tuple(value * 1e-12 for value in (200, 300, 380, 440, 500, 560, 640, 800))
WINDOW      = 8                 # REF periods a window
PERIODS     = 40                # REF periods in the locked run after the first edge
MAX_STEP    = 0.1e-9
MINUTES     = 20                # CPU limit of the locked run
WORKERS     = 2


# ---------------------------------------------------------------- oscillator

def gain_runs(vdd, levels, target, folder):
    """Band, settled runs and tuning. The first band is the one that serves 3.60 GHz at the
    corner. Where the lock voltage falls outside the reach of the two levels, the next band
    towards it is tried."""
    band = FIRST_BAND.get(os.environ.get("SIGNOFF_CORNER", ""), FIRST_BAND["tt"])
    for _ in range(BAND_TRIES):
        with ThreadPoolExecutor(WORKERS) as pool:
            running = [pool.submit(fits.settled_run, vdd, level, band, folder, f"band{band}_{index}",
                                   closedloop.OPTIONS, GAIN_FIRST, GAIN_APART, GAIN_STEP, ("rising",))
                       for index, level in enumerate(levels)]
            settled = [job.result() for job in running]
        frequencies = [run[0] for run in settled]
        try:
            return band, settled, refspur.two_point_tuning(levels, frequencies, [run[2] for run in settled], target)
        except refspur.OutOfReach:
            band += 1 if min(frequencies) > target else -1
            if not 0 <= band < oscillator.BANDS:
                break
    raise measure.MeasurementError(f"no band within {BAND_TRIES} tries locks {target / 1e9:.4f} GHz near mid window")


# ---------------------------------------------------------------- locked run

def locked_run(loop, folder):
    """The loop deck on transistor blocks, started at the lock state, and its table."""
    text, _ = model.deck(loop, ngspice.header(), [ngspice.netlist()])
    log = ngspice.run(text, folder, "spur", MINUTES, links=[model.MODULATOR])
    table = ngspice.read_table(Path(folder) / "loop.txt")
    wanted = ("v(vctrl)", "v(pump)", "v(ref)", "v(fbl)")
    if missing := [key for key in wanted if key not in table]:
        raise ngspice.SimulationError(f"loop.txt lacks {', '.join(missing)}")
    return table, ngspice.statistics(log)


def locked_spur(tuning, target, icp, bleed, lock, vdd, folder):
    """Figures of the locked run, which starts at the lock voltage with REF ahead of FB by lock (s)."""
    loop = replace(model.Loop(), f0=target, v0=tuning.vlock, k1=tuning.kvco, k2=0.0, k3=0.0,
                   cv0=tuning.cv0, cvk=tuning.cvk, fref=FREF, n_int=N_INT, n_frac=N_FRAC, dither=DITHER,
                   code=PUMP_CODE, icp=icp, bleed=bleed, vctrl0=tuning.vlock, phase_error=lock - bleed / FREF,
                   max_step=MAX_STEP, vdd=vdd, transistors=model.BLOCKS, c1_node="xlpf.c1")
    loop = replace(loop, stop=model.reference_delay(loop) + PERIODS / FREF + 0.2e-9)
    table, statistics = locked_run(loop, folder)

    time = table["time"]
    edges = measure.crossings(time, table["v(ref)"], vdd / 2, "rising")
    if edges.size < PERIODS:
        raise measure.MeasurementError(f"{edges.size} REF edges in the locked run, {PERIODS} expected")
    line = refspur.reference_line(time, table["v(vctrl)"], edges[0], FREF, WINDOW)
    pump_line = refspur.reference_line(time, table["v(pump)"], edges[0], FREF, WINDOW)
    # The spur takes the settled gain. A step on VCTRL moves the oscillator by about half of it
    # within 1 ns and by the rest over several ns, so the figure is an upper bound at 125 MHz.
    figures = {f"lock_{name}": value for name, value in statistics.items()}
    figures.update(lock_offset_ps=model.lock_offset(table, loop, edges[-2 * WINDOW - 1]) * 1e12,
                   pump_ripple_mv=pump_line.amplitude * 1e3,
                   vctrl_ripple_uv=line.amplitude * 1e6,
                   ripple_change_pct=100 * line.change,
                   ref_spur_dbc=refspur.spur_dbc(tuning.kvco, line.amplitude, FREF))
    return figures


def main():
    vdd = ngspice.vdd()
    folder = ngspice.work_folder()
    target = (N_INT + (N_FRAC + 0.5 * DITHER) / 2**20) * FREF
    middle = vdd / 2
    levels = [middle - SPAN, middle + SPAN]

    # ------------------------------------------------------------ oscillator gain and load
    band, settled, tuning = gain_runs(vdd, levels, target, folder / "osc")
    with ThreadPoolExecutor(WORKERS) as pool:
        pumping = pool.submit(pump.currents, PUMP_CODE, folder / "pump")
        sweep = pool.submit(detector.run, folder / "pfd", LOCK_SWEEP, vdd).result()
        currents = pumping.result()
    lock = detector.lock_point(sweep.offsets, sweep.charges)

    up, down, bleed = (float(np.interp(tuning.vlock, currents["vctrl"], currents[name]))
                       for name in ("up", "down", "bleed"))
    icp = 0.5 * (up + down)
    say("band", band)
    for index, (level, run) in enumerate(zip(levels, settled)):
        say(f"gain_{index}_v", level)
        say(f"gain_{index}_ghz", run[0] / 1e9, 7)
        say(f"gain_{index}_drift_mhz", (run[0] - run[1]) / 1e6)
        say(f"varactor_load_{index}_pf", run[2] * 1e12)
        say(f"gain_{index}_cpu_s", run[3][1], 4)
    say("vlock_v", tuning.vlock)
    say("kvco_mhz_per_v", tuning.kvco / 1e6)
    say("varactor_load_lock_pf", tuning.cv0 * 1e12)
    say("pump_up_ua", up * 1e6)
    say("pump_down_ua", down * 1e6)
    say("pump_mismatch_pct", 100 * (up - down) / icp)
    say("pump_bleed_pct", 100 * bleed / icp)
    say("pfd_lock_ps", lock * 1e12)
    report.note("the pump and charge-sweep figures come from decks of their own, which draw their own devices "
                "under mismatch; lock_offset_ps is the locked run's")

    # ------------------------------------------------------------ locked run
    figures = locked_spur(tuning, target, icp, bleed / icp, lock, vdd, folder / "lock")
    for name, value in figures.items():
        say(name, value, 6)
    say("cpu_min", cpu_minutes(), 4)


if __name__ == "__main__":
    report.run(main, "spur")
