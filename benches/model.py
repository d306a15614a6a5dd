# ============================================================================
# model.py  loop model bench of the clock generator
# ============================================================================
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import (blocks, eventloop, fits, logicloop, loopmath, measure, model, ngspice, oscillator,  # noqa: E402
                    pump, report, spur)
from pllsim.report import cpu_minutes, say  # noqa: E402

# ---------------------------------------------------------------- settings
TARGETS       = fits.TARGETS
FREF          = fits.FREF
PUMP_CODE     = 1                # 50 uA
WORKERS       = 2
LOCK_STOP     = 27e-6            # a lock at the 20 us limit still leaves the final quarter to judge settling
SPUR_SETTLE   = 512              # cycles of the stepped loop dropped before its record
SPUR_CYCLES   = 1 << 16          # the modulator's noise comes in bursts, which a 2^14 record's half can hold
MATCH_AFTER   = 3e-6             # the lock run's tail still settles this long after lock
MATCH_CYCLES  = 256              # least tail of a lock run that checks the stepped loop
MATCH_SEARCH  = 2500             # modulator words searched for the tail's place
MATCH_LEAST   = 0.95             # correlation of the cycle-to-cycle change, stepped loop and lock run
DRIFT         = ((-40, 1.26), (125, 1.14))   # frozen band: cold at high supply, hot at low
RAMP_TARGET   = 3.569e9          # N = 28.552: on the second cut its band drifted past the window at slow
RAMP_CORNER   = "slow"
RAMP_START    = 14e-6            # after the loop has locked at every corner
RAMP_LENGTH   = 100e-6
RAMP_HOLD     = 4e-6             # the lock detector judges two windows after the ramp
BEYOND        = 0.3              # steps past the top band's reach less the drift: must end in cal_fail
# The level runs step VCTRL for the varactor load once their last band is read (24 to 28 ns at tt)
# rather than at 30 ns, but never before LOAD_AFTER.
LOAD_AFTER    = 15e-9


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


def drift_runs(pool, vdd, level, codes, folder):
    """Signed drift (Hz, hot less cold) of each band at one VCTRL, at the corner's process."""
    runs = [pool.submit(oscillator.sweep, supply, level, codes, folder, f"drift{index}", temp)
            for index, (temp, supply) in enumerate(DRIFT)]
    cold, hot = ({result["code"]: result["frequency"] for result in run.result()} for run in runs)
    return {code: hot[code] - cold[code] for code in codes}


def drifted_points(points, drifts, low, high):
    """Lock points that each band's drift moves the loop to, calibrated at either end: the corner's
    curve is taken as the calibration and the running frequency differs by the drift. Returns the
    moved points inside the window and the (point, sign) pairs that leave it."""
    moved, outside = [], []
    for point in points:
        coefficients = np.array(point.coefficients)
        slope = np.polyder(coefficients)
        for sign in (1, -1):
            wanted = point.target - sign * drifts[point.code]
            ends = np.polyval(coefficients, [low, high]) - wanted
            if ends[0] > 0 or ends[1] < 0:
                outside.append((point, sign))
                continue
            vlock = brentq(lambda v: np.polyval(coefficients, v) - wanted, low, high, xtol=1e-6)
            moved.append((sign, blocks.LockPoint(point.code, point.target, float(vlock),
                                                 float(np.polyval(slope, vlock)), point.coefficients)))
    return moved, outside


def ramp_run(table, drift, filter, icp, bleed, vdd, taps, folder):
    """Lock at RAMP_TARGET, then move the oscillator by drift (Hz) over RAMP_LENGTH at fixed VCTRL.
    Returns the final VCTRL, whether the loop ends locked with no loss after the ramp, and the run."""
    ratio = RAMP_TARGET / FREF
    case = logicloop.Case(table=table, ratio=ratio, stop=RAMP_START + RAMP_LENGTH + RAMP_HOLD, filter=filter,
                          icp=icp, code=PUMP_CODE, bleed=bleed / icp, vdd=vdd, taps=taps,
                          ramp=(RAMP_START, RAMP_LENGTH, drift))
    # The run writes about 0.5 GB of traces, so they are not kept.
    result = logicloop.run(case, folder, minutes=20, keep=False)
    end = result.time >= result.time[-1] - 1e-6
    vctrl = float(np.mean(result.vctrl[end]))
    after = result.time >= RAMP_START
    held = (logicloop.final(result.time, result.status["lock"]) == 1
            and not np.any(result.status["loss"][after] > 0.5)
            and not logicloop.final(result.time, result.status["calfail"]))
    return vctrl, held, result


def band_table(levels, known):
    """Every band at the three levels for the band search, the unmeasured ones filled."""
    rows, filled = [], set()
    for measured in known:
        frequencies, missing = blocks.fill_bands(measured, oscillator.BANDS)
        rows.append(frequencies)
        filled.update(missing)
    return logicloop.BandTable(np.array(levels), np.array(rows).T), sorted(filled)


def start_run(table, target, filter, icp, bleed, vdd, taps, folder):
    """A run from reset with the band search: the case and its result."""
    case = logicloop.Case(table=table, ratio=target / FREF, stop=LOCK_STOP, filter=filter, icp=icp, code=PUMP_CODE,
                          bleed=bleed / icp, vdd=vdd, taps=taps)
    return case, logicloop.run(case, folder)


def lock_run(table, target, filter, icp, bleed, vdd, taps, folder):
    """Lock from reset with the band search: the case, its result and the lock time, or None where
    the search ends in cal_fail."""
    case, result = start_run(table, target, filter, icp, bleed, vdd, taps, folder)
    if logicloop.final(result.time, result.status["calfail"]):
        return case, result, None
    return case, result, logicloop.lock_time_of(result, case.start_time(), target)


def edge_counts(table, target, vdd, taps):
    """An end band's frequency at its preset tap and what the search's recount asks of it (Hz), for a
    target beyond that band's mid-window frequency, else None."""
    margin, middle = logicloop.edge_margin(), taps[1] * vdd
    if target > table.at(0, middle):
        return 0, float(table.at(0, taps[-1] * vdd)), target + margin
    if target < table.at(logicloop.BANDS - 1, middle):
        return logicloop.BANDS - 1, float(table.at(logicloop.BANDS - 1, taps[0] * vdd)), target - margin
    return None


def beyond_target(table, vdd, taps, drift):
    """A target BEYOND steps past the top band's frequency at the high tap less the drift (Hz), which
    no band holds once the drift has moved it."""
    tap = taps[-1] * vdd
    step = float(table.at(0, tap)) - float(table.at(1, tap))
    return float(table.at(0, tap)) - abs(drift) + BEYOND * step


# ---------------------------------------------------------------- fractional spur

def spur_record(case, result, lock, table, corner):
    """The modulator's noise and spurs from the stepped loop (pllsim.eventloop) on the bit-exact words.

    A record of 2^14 locked cycles of the whole behavioural loop costs about 4 CPU minutes a target, so it
    is stepped from edge to edge instead, where 2^16 cycles take seconds. The stepped loop is first run
    with the lock run's own values and must match the lock run's settled tail (correlation of the change
    from cycle to cycle, found where the tail sits in the words). The record then starts at that place,
    with the pump's own up and down currents and the divider latency.
    corner holds filter, loads_at, pumps, treset and latency."""
    n_int, n_frac = logicloop.split_ratio(case.ratio)
    ratio = n_int + (n_frac + 0.5) / (1 << logicloop.FRACTION_BITS)
    words = np.array(model.mash_words(n_int, n_frac, 1, MATCH_SEARCH + SPUR_SETTLE + SPUR_CYCLES)) + 16
    start = case.start_time()
    _, tail = logicloop.timing_error(result.time, result.phase, ratio * FREF, start + lock + MATCH_AFTER,
                                     result.time[-1])
    if tail.size < MATCH_CYCLES:
        raise measure.MeasurementError(f"the lock run at N = {ratio:.5f} holds {tail.size} settled cycles")
    band = logicloop.band_at(result.time, result.band, result.time[-1])
    vctrl = float(np.mean(result.vctrl[result.time >= result.time[-1] - 1e-6]))
    _, gain, curve = table.fit()[band]
    kvco = gain + 2 * curve * (vctrl - logicloop.V0)

    # stepped loop with the lock run's values
    deck_filter = loopmath.Filter(**case.filter)
    own = eventloop.Locked(deck_filter, case.icp, case.icp, case.bleed * case.icp, corner["treset"], kvco, 0.0)
    stepped = eventloop.run(own, words[:MATCH_SEARCH + 64], ratio, settle=64)
    # The lock run's tail still settles slowly, so the two are compared on their change from cycle to cycle.
    place, correlation = spur.align(np.diff(tail), np.diff(stepped))
    place += 64

    # record on the corner's pump and latency
    up, down, bleed = (float(np.interp(vctrl, corner["pumps"]["vctrl"], corner["pumps"][name]))
                       for name in ("up", "down", "bleed"))
    loaded = blocks.with_load(corner["filter"], corner["loads_at"](vctrl))
    measured = eventloop.Locked(loaded, up, down, bleed, corner["treset"], kvco, corner["latency"])
    first = max(0, place - SPUR_SETTLE)
    record = eventloop.run(measured, words[first:first + SPUR_SETTLE + SPUR_CYCLES], ratio,
                           settle=place - first)[:SPUR_CYCLES]
    return dict(band=band, vctrl=vctrl, kvco=kvco, correlation=correlation, place=place,
                lines=spur.lines(record, FREF, ratio), noise=spur.noise(record, FREF, ratio))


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
        presetting = pool.submit(pump.preset, folder / "taps")
        levels, known, loads, last = fits.tuning(pool, vdd, folder / "osc", LOAD_AFTER)
        say("varactor_band", last)
        serving = blocks.search_bands(known[1], TARGETS)
        codes = sorted({code for bands in serving.values() for code in bands})
        drifts = drift_runs(pool, vdd, levels[1], codes, folder / "drift")
        pumps = {code: job.result() for code, job in pumping.items()}
        filter, residual = filtering.result()
        widths = resetting.result()
        latency = dividing.result()
        taps = tuple(presetting.result()[name] / vdd for name in ("low", "mid", "high"))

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
    for name, tap in zip(("low", "mid", "high"), taps):
        say(f"preset_{name}_v", tap * vdd)

    # ------------------------------------------------------------ loop arithmetic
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

    # ------------------------------------------------------------ lock points moved by the drift
    for code in codes:
        say(f"drift_b{code:02d}_mhz", drifts[code] / 1e6)
    moved, outside = drifted_points(points, drifts, low, high)
    for (sign, point), (_, icp, c3, figures) in zip(moved, loop_table([point for _, point in moved], filter,
                                                                       loads_at, pumps, latency)):
        tag = f"b{point.code:02d}_at{point.target / 1e6:.0f}_{'hot' if sign > 0 else 'cold'}"
        say(f"vlock_{tag}_v", point.vlock)
        say(f"kvco_{tag}_mhz_v", point.kvco / 1e6)
        say(f"unity_{tag}_mhz", figures.unity_hz / 1e6)
        say("bw_mhz", figures.bandwidth_hz / 1e6)
        say("pm_deg", figures.phase_margin_deg)
    for point, sign in outside:
        report.note(f"band {point.code} at {point.target / 1e9:.2f} GHz, run {'hot' if sign > 0 else 'cold'} after "
                    f"calibration at the other end, needs a lock voltage outside {low:.2f} to {high:.2f} V")
    say("drift_points_outside", len(outside))

    # ------------------------------------------------------------ model runs
    middle = min(points, key=lambda point: abs(point.vlock - 0.5 * (low + high)))
    icp, bleed = blocks.pump_at(pumps[PUMP_CODE], middle.vlock)
    loaded = blocks.with_load(filter, loads_at(middle.vlock))
    table, filled = band_table(levels, known)
    say("bands_filled", len(filled))
    values = dict(r1=loaded.r1, c1=loaded.c1, c2=loaded.c2, r3=loaded.r3, c3=loaded.c3)
    for target in TARGETS:
        found = edge_counts(table, target, vdd, taps)
        if found:
            code, count, needed = found
            tag = f"b{code:02d}_at{target / 1e6:.0f}"
            say(f"edge_{tag}_ghz", count / 1e9, 6)
            say(f"edge_need_{tag}_ghz", needed / 1e9, 6)
    beyond = beyond_target(table, vdd, taps, max(drifts.values(), key=abs))
    with ThreadPoolExecutor(WORKERS) as pool:
        locking = [pool.submit(lock_run, table, target, values, icp, bleed, vdd, taps, folder / f"lock{index}")
                   for index, target in enumerate(TARGETS)]
        refusing = pool.submit(start_run, table, beyond, values, icp, bleed, vdd, taps, folder / "beyond")
        runs, failed = [], []
        for target, job in zip(TARGETS, locking):
            case, result, lock = job.result()
            tag = f"{target / 1e6:.0f}"
            say(f"calfail_at{tag}", int(lock is None))
            if lock is None:
                failed.append(tag)
                continue
            say(f"lock_{tag}_us", lock * 1e6)
            say("lock_us", lock * 1e6)
            runs.append((target, case, result, lock))
        case, result = refusing.result()
        problems = logicloop.cal_fail_problems(result, case.start_time())
        say("edge_beyond_ghz", beyond / 1e9, 6)
        say("edge_beyond_refused", int(not problems))
        for problem in problems:
            report.note(f"{beyond / 1e9:.4f} GHz, beyond the top band: {problem}")
    say("cpu_lock_min", cpu_minutes(), 3)
    if failed:
        raise measure.MeasurementError(f"the band search ended in cal_fail at {', '.join(failed)} MHz")

    # ------------------------------------------------------------ fractional spur and noise
    corner = dict(filter=filter, loads_at=loads_at, pumps=pumps[PUMP_CODE], latency=latency,
                  treset=0.5 * (widths["up"] + widths["dn"]))
    worst = []
    for target, case, result, lock in runs:
        found = spur_record(case, result, lock, table, corner)
        tag = f"{target / 1e6:.0f}"
        say(f"frac_band_at{tag}", found["band"])
        say(f"frac_kvco_at{tag}_mhz_v", found["kvco"] / 1e6)
        say(f"frac_match_at{tag}", found["correlation"], 4)
        say(f"frac_word_at{tag}", found["place"])
        if found["correlation"] < MATCH_LEAST:
            raise measure.MeasurementError(f"the stepped loop matches the lock run at {tag} MHz only to "
                                           f"{found['correlation']:.3f}")
        for line in found["lines"]:
            name = f"at{tag}_{line.offset / 1e6:.3f}mhz"
            say(f"frac_{name}_dbc", line.level)
            say(f"frac_{name}_half_dbc", line.half)
            say(f"frac_{name}_floor_dbc", line.floor)
            say(f"frac_{name}_half_floor_dbc", line.half_floor)
            say(f"frac_{name}_line", int(line.found))
        power, rms = found["noise"]
        say(f"frac_noise_at{tag}_dbc", power)
        say(f"frac_noise_at{tag}_ps", rms * 1e12)
        say("frac_noise_ps", rms * 1e12)
        worst.append(spur.worst(found["lines"]))
    chosen = max(worst, key=lambda line: line.bound)
    say("frac_spur_lines", sum(int(line.found) for line in worst))
    say("frac_spur_offset_mhz", chosen.offset / 1e6)
    say("frac_spur_dbc", chosen.bound)

    # ------------------------------------------------------------ drift ramp after lock
    # Calibrated hot and running cold: the bands fall by the drift at a fixed VCTRL. The ramp starts
    # from the hot end, so the slow corner's runs at other temperatures leave it out.
    if os.environ.get("SIGNOFF_CORNER") == RAMP_CORNER and float(os.environ.get("SIGNOFF_TEMP", "nan")) == DRIFT[1][0]:
        drift = -max(drifts.values(), key=abs)
        vctrl, held, result = ramp_run(table, drift, values, icp, bleed, vdd, taps, folder / "ramp")
        say("drift_ramp_mhz", drift / 1e6)
        say("drift_ramp_band", logicloop.band_at(result.time, result.band, result.time[-1]))
        say("drift_ramp_vctrl_v", vctrl)
        say("drift_ramp_locked", int(held))
        say("drift_ramp_ok", int(held and low <= vctrl <= high))

    say("cpu_min", cpu_minutes(), 3)


if __name__ == "__main__":
    report.run(main, "model")
