# ============================================================================
# model.py  loop model bench: block figures, loop arithmetic, model runs
# ============================================================================
"""Command bench `model`. It prints its figures as 'name = value' lines and exits
non-zero when any run or measurement fails.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import blocks, fits, logicloop, loopmath, measure, ngspice, oscillator, pump, report  # noqa: E402
from pllsim.report import cpu_minutes, say  # noqa: E402

# ---------------------------------------------------------------- settings
TARGETS       = fits.TARGETS
FREF          = fits.FREF
PUMP_CODE     = 1                # 50 uA
WORKERS       = 2
SPUR_CYCLES   = 512              # least locked tail of a lock run that is searched for spurs
LOCK_STOP     = 20e-6


# ---------------------------------------------------------------- loop

def loop_table(points, filter, loads_at, pumps, latency):
    """Bandwidth and margin at every lock point, with the varactor load in C3."""
    rows = []
    for point in points:
        icp, _ = blocks.pump_at(pumps[PUMP_CODE], point.vlock)
        loaded = blocks.with_load(filter, loads_at(point.vlock))
        figures = loopmath.loop_figures(loaded, icp, point.kvco, point.target / FREF,
                                        delay=loopmath.SAMPLING_DELAY + latency)
        rows.append((point, icp, loaded.c3, figures))
    return rows


def band_table(levels, known):
    """Every band at the three levels for the band search, the unmeasured ones filled."""
    rows, filled = [], set()
    for measured in known:
        frequencies, missing = blocks.fill_bands(measured, oscillator.BANDS)
        rows.append(frequencies)
        filled.update(missing)
    return logicloop.BandTable(np.array(levels), np.array(rows).T), sorted(filled)


def lock_run(table, target, filter, icp, bleed, vdd, folder):
    """Lock from reset with the band search, and the worst spur of the locked tail."""
    ratio = target / FREF
    case = logicloop.Case(table=table, ratio=ratio, stop=LOCK_STOP, filter=filter, icp=icp, bleed=bleed / icp, vdd=vdd)
    result = logicloop.run(case, folder)
    start = case.start_time()
    lock = logicloop.lock_time_of(result, start, ratio * FREF)
    edges, error = logicloop.timing_error(result.time, result.phase, ratio * FREF, start + lock, result.time[-1])
    spur = blocks.spur_dbc(error, FREF, ratio) if edges.size >= SPUR_CYCLES else None
    return lock, spur, result.cpu


# ---------------------------------------------------------------- main

def main():
    vdd = ngspice.vdd()
    folder = ngspice.work_folder()
    low, high = oscillator.MARGIN, vdd - oscillator.MARGIN
    say("corner_vdd_v", vdd)

    with ThreadPoolExecutor(WORKERS) as pool:
        pumping = {code: pool.submit(pump.currents, code, folder / f"pump{code}") for code in range(8)}
        filtering = pool.submit(fits.filter_run, vdd, folder / "lpf")
        resetting = pool.submit(fits.pfd_run, vdd, folder / "pfd")
        dividing = pool.submit(fits.divider_run, vdd, folder / "div")
        levels, known, loads, last = fits.tuning(pool, vdd, folder / "osc")
        say("varactor_band", last)
        pumps = {code: job.result() for code, job in pumping.items()}
        filter, residual = filtering.result()
        widths = resetting.result()
        latency = dividing.result()

    say("cpu_blocks_min", cpu_minutes(), 3)

    # ------------------------------------------------------------ block figures
    curves = {code: [measured[code] for measured in known] for code in known[0]}
    for index, level in enumerate(levels):
        say(f"varactor_load_{index}_pf", loads[index] * 1e12)
        say(f"varactor_level_{index}_v", level)
    for code in sorted(curves):
        for index, frequency in enumerate(curves[code]):
            say(f"f_b{code:02d}_l{index}_ghz", frequency / 1e9, 6)
    for code in range(8):
        icp, bleed = blocks.pump_at(pumps[code], 0.5 * (low + high))
        say(f"icp_code{code}_ua", icp * 1e6)
        say(f"bleed_code{code}_ua", bleed * 1e6)
    say("lpf_r1_kohm", filter.r1 / 1e3)
    say("lpf_c1_pf", filter.c1 * 1e12)
    say("lpf_c2_pf", filter.c2 * 1e12)
    say("lpf_r3_kohm", filter.r3 / 1e3)
    say("lpf_c3_pf", filter.c3 * 1e12)
    say("lpf_fit_residual_pct", residual * 100)
    say("pfd_reset_up_ps", widths["up"] * 1e12)
    say("pfd_reset_dn_ps", widths["dn"] * 1e12)
    say("divider_latency_ns", latency * 1e9)

    # ------------------------------------------------------------ loop arithmetic
    serving = blocks.search_bands(known[1], TARGETS)
    points = blocks.lock_points(levels, curves, serving, low, high)

    def loads_at(voltage):
        return blocks.capacitance_at(levels, loads, voltage)

    rows = loop_table(points, filter, loads_at, pumps, latency)
    for point, icp, c3, figures in rows:
        tag = f"b{point.code:02d}_at{point.target / 1e6:.0f}"
        say(f"vlock_{tag}_v", point.vlock)
        say(f"kvco_{tag}_mhz_v", point.kvco / 1e6)
        say(f"icp_{tag}_ua", icp * 1e6)
        say(f"c3_{tag}_pf", c3 * 1e12)
        say(f"unity_{tag}_mhz", figures.unity_hz / 1e6)
        say(f"peaking_{tag}_db", figures.peaking_db)
        say("bw_mhz", figures.bandwidth_hz / 1e6)
        say("pm_deg", figures.phase_margin_deg)
    say("kvco_lock_spread_pct", measure.kvco_spread_pct([point.kvco for point in points]))

    # ------------------------------------------------------------ model runs
    middle = min(points, key=lambda point: abs(point.vlock - 0.5 * (low + high)))
    icp, bleed = blocks.pump_at(pumps[PUMP_CODE], middle.vlock)
    loaded = blocks.with_load(filter, loads_at(middle.vlock))
    table, filled = band_table(levels, known)
    say("bands_filled", len(filled))
    values = dict(r1=loaded.r1, c1=loaded.c1, c2=loaded.c2, r3=loaded.r3, c3=loaded.c3)
    with ThreadPoolExecutor(WORKERS) as pool:
        locking = [pool.submit(lock_run, table, target, values, icp, bleed, vdd, folder / f"lock{index}")
                   for index, target in enumerate(TARGETS)]
        spurs = []
        for target, job in zip(TARGETS, locking):
            lock, spur, _ = job.result()
            say(f"lock_{target / 1e6:.0f}_us", lock * 1e6)
            say("lock_us", lock * 1e6)
            if spur:
                spurs.append(spur)
    for level, offset in spurs:
        say(f"spur_at_{offset / 1e6:.3f}_mhz_dbc", level)
    if not spurs:
        raise measure.MeasurementError(f"no lock run has {SPUR_CYCLES} locked REF cycles to search for spurs")
    worst = max(spurs)
    say("frac_spur_offset_mhz", worst[1] / 1e6)
    say("frac_spur_dbc", worst[0])

    say("cpu_min", cpu_minutes(), 3)


if __name__ == "__main__":
    report.run(main, "model")
