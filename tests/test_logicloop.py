# ============================================================================
# test_logicloop.py  tests of the logic loop's measurements and checks
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from pllsim import logicloop
from pllsim.logicloop import FREF, BandTable, LoopError, Result

CASES = Path(__file__).resolve().parent / "cases"
WORD  = 1 << logicloop.FRACTION_BITS


@pytest.fixture(scope="module")
def table():
    return BandTable.from_csv(CASES / "band_table_tt.csv")


def linear_table(step=40e6, top=3.9e9, gain=140e6):
    vctrl = np.array([0.3, 0.6, 0.9])
    rows = [[top - band * step + gain * (v - 0.6) for v in vctrl] for band in range(16)]
    return BandTable(vctrl, np.array(rows))


# ---------------------------------------------------------------- band table

def test_table_reads_the_generated_csv(table):
    assert table.frequency.shape == (16, 5)
    assert float(table.at(0, 0.6)) == pytest.approx(3.93e9, rel=1e-9)
    assert float(table.at(15, 0.6)) == pytest.approx(3.33e9, rel=1e-9)
    assert float(table.at(8, 0.3)) < float(table.at(8, 0.9))


def test_table_fit_gives_known_gain():
    fit = linear_table(gain=140e6).fit()
    middle, gain, curve = fit[3]
    assert middle == pytest.approx(3.9e9 - 3 * 40e6)
    assert gain == pytest.approx(140e6, rel=1e-6)
    assert abs(curve) < 1.0


@pytest.mark.parametrize("text", [
    "band,vctrl,frequency\n0,0.3,3.9e9\n",
    "band,vctrl,frequency\n" + "".join(f"{b},0.3,{3.9e9 - b}\n{b},0.6,x\n" for b in range(16)),
    "code,v,f\n0,0.3,3.9e9\n",
    "",
])
def test_table_rejects_garbled_csv(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(LoopError):
        BandTable.from_csv(path)


def test_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(LoopError):
        BandTable.from_csv(tmp_path / "none.csv")


def test_table_rejects_bad_shapes():
    with pytest.raises(LoopError):
        BandTable(np.array([0.3, 0.6]), np.ones((15, 2)))
    with pytest.raises(LoopError):
        BandTable(np.array([0.6, 0.3]), np.ones((16, 2)))
    with pytest.raises(LoopError):
        BandTable(np.array([0.3, 0.6]), -np.ones((16, 2)))


# ---------------------------------------------------------------- residual

def test_residual_in_steps_both_sides():
    table = linear_table(step=40e6)
    here = float(table.at(5, 0.6))
    assert logicloop.search_residual(table, here - 0.5 * 40e6, 5) == pytest.approx(0.5)
    assert logicloop.search_residual(table, here + 0.25 * 40e6, 5) == pytest.approx(0.25)
    assert logicloop.search_residual(table, here + 0.25 * 40e6, 6) == pytest.approx(1.25)


def test_residual_uses_the_step_on_the_targets_side():
    vctrl = np.array([0.3, 0.9])
    centres = 3.9e9 - np.array([0, 1, 2, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16]) * 40e6
    table = BandTable(vctrl, np.column_stack([centres, centres]))
    # band 2 to 3 is a double step, band 1 to 2 a single one
    assert logicloop.search_residual(table, centres[2] - 40e6, 2) == pytest.approx(0.5)
    assert logicloop.search_residual(table, centres[2] + 20e6, 2) == pytest.approx(0.5)


def test_residual_at_the_ends_and_bad_input():
    table = linear_table(step=40e6)
    assert logicloop.search_residual(table, float(table.at(0, 0.6)) + 20e6, 0) == pytest.approx(0.5)
    assert logicloop.search_residual(table, float(table.at(15, 0.6)) - 10e6, 15) == pytest.approx(0.25)
    for band in (-1, 16, 2.5):
        with pytest.raises(LoopError):
            logicloop.search_residual(table, 3.6e9, band)
    for target in (float("nan"), -1.0, "3.6e9"):
        with pytest.raises(LoopError):
            logicloop.search_residual(table, target, 3)


def test_best_band_and_reach():
    table = linear_table(step=40e6, top=3.9e9)
    assert logicloop.best_band(table, 3.9e9 - 3 * 40e6 - 15e6) == 3
    assert logicloop.best_band(table, 3.9e9 - 3 * 40e6 - 25e6) == 4
    low, high = logicloop.reach(table, vdd=1.2, taps=(0.25, 0.5, 0.75))
    assert low == pytest.approx(3.9e9 - 15 * 40e6 - 0.3 * 140e6)
    assert high == pytest.approx(3.9e9 + 0.3 * 140e6)
    low, high = logicloop.reach(table, vdd=1.0, taps=(0.25, 0.5, 0.75))
    assert low == pytest.approx(3.9e9 - 15 * 40e6 - 0.35 * 140e6)
    assert high == pytest.approx(3.9e9 + 0.15 * 140e6)


def test_split_ratio():
    assert logicloop.split_ratio(28.16) == (28, round(0.16 * WORD))
    assert logicloop.split_ratio(29.5) == (29, WORD // 2)
    for ratio in (15.9, 32.0, float("nan")):
        with pytest.raises(LoopError):
            logicloop.split_ratio(ratio)


# ---------------------------------------------------------------- lock time

def synthetic(lock_at, settle_at, stop=20e-6, calfail=False, loss_at=None, band=7, final_lock=True):
    time = np.linspace(0.0, stop, 40001)
    fnom = 28.8 * FREF
    error = np.where(time < settle_at, 1e-9 * np.cos(2e7 * time), 0.0) + 3e-9
    lock = ((time >= lock_at) & (final_lock | (time < stop - 1e-6))).astype(float)
    loss = np.zeros_like(time) if loss_at is None else (time >= loss_at).astype(float)
    status = {"lock": lock, "loss": loss, "calfail": np.full_like(time, float(calfail)),
              "found": (time >= 9e-6).astype(float), "searching": np.zeros_like(time)}
    return Result(time=time, phase=error * fnom, vctrl=np.full_like(time, 0.6), band=np.full_like(time, band),
                  status=status, cpu=1.0, points=time.size), fnom


def test_lock_time_takes_the_later_of_flag_and_settling():
    start = 0.2e-6
    result, fnom = synthetic(lock_at=11e-6, settle_at=9e-6)
    assert logicloop.lock_time_of(result, start, fnom) == pytest.approx(11e-6 - start, abs=2e-9)
    result, fnom = synthetic(lock_at=9e-6, settle_at=11e-6)
    assert logicloop.lock_time_of(result, start, fnom) == pytest.approx(11e-6 - start, abs=20e-9)


def test_lock_time_refuses_unlocked_and_failed_runs():
    result, fnom = synthetic(lock_at=11e-6, settle_at=9e-6, calfail=True)
    with pytest.raises(LoopError):
        logicloop.lock_time_of(result, 0.2e-6, fnom)
    result, fnom = synthetic(lock_at=30e-6, settle_at=9e-6)
    with pytest.raises(LoopError):
        logicloop.lock_time_of(result, 0.2e-6, fnom)
    result, fnom = synthetic(lock_at=11e-6, settle_at=19e-6)
    with pytest.raises(LoopError):
        logicloop.lock_time_of(result, 0.2e-6, fnom)


def test_timing_error_known_ramp_and_bad_input():
    time = np.linspace(0.0, 1e-6, 1001)
    edges, error = logicloop.timing_error(time, 3.6e9 * 1e-3 * time, 3.6e9, 0.0, 1e-6)
    assert edges[1] - edges[0] == pytest.approx(8e-9)
    assert error == pytest.approx(1e-3 * edges, rel=1e-9, abs=1e-18)
    with pytest.raises(LoopError):
        logicloop.timing_error(time, np.full(5, 1.0), 3.6e9, 0.0, 1e-6)
    with pytest.raises(LoopError):
        logicloop.timing_error(time, np.full_like(time, np.nan), 3.6e9, 0.0, 1e-6)


# ---------------------------------------------------------------- case checks

def test_lock_problems_pass_and_fail():
    table = linear_table(step=40e6, top=3.9e9)
    ratio = float(table.at(7, 0.6)) / FREF
    result, _ = synthetic(lock_at=11e-6, settle_at=9e-6, band=7)
    assert logicloop.lock_problems(result, table, ratio, 0.2e-6) == []
    result, _ = synthetic(lock_at=11e-6, settle_at=9e-6, band=9)
    assert any("band 9" in text for text in logicloop.lock_problems(result, table, ratio, 0.2e-6))
    result, _ = synthetic(lock_at=11e-6, settle_at=9e-6, loss_at=15e-6)
    assert "loss is set" in logicloop.lock_problems(result, table, ratio, 0.2e-6)
    result, _ = synthetic(lock_at=11e-6, settle_at=9e-6, final_lock=False)
    assert "no lock at the end" in logicloop.lock_problems(result, table, ratio, 0.2e-6)


def test_lock_problems_with_a_named_band():
    table = linear_table(step=40e6, top=3.9e9)
    ratio = (float(table.at(15, 0.3)) + 8e6) / FREF
    result, _ = synthetic(lock_at=11e-6, settle_at=9e-6, band=15)
    assert logicloop.lock_problems(result, table, ratio, 0.2e-6, band=15) == []
    assert logicloop.lock_problems(result, table, ratio, 0.2e-6) != []
    result, _ = synthetic(lock_at=11e-6, settle_at=9e-6, band=14)
    assert logicloop.lock_problems(result, table, ratio, 0.2e-6, band=15) == ["band 14 in place of band 15"]


def test_cal_fail_problems():
    result, _ = synthetic(lock_at=99e-6, settle_at=9e-6, calfail=True)
    result.status["found"][:] = 0.0
    assert logicloop.cal_fail_problems(result, 0.2e-6) == []
    result, _ = synthetic(lock_at=11e-6, settle_at=9e-6, calfail=True)
    assert "lock is claimed" in logicloop.cal_fail_problems(result, 0.2e-6)
    result, _ = synthetic(lock_at=99e-6, settle_at=9e-6, calfail=False)
    assert "cal_fail is not set" in logicloop.cal_fail_problems(result, 0.2e-6)


def sweep_line(frequency, band, failed=0):
    return f"search ratio={round(frequency / FREF * WORD)} band={band} cal_fail={failed} cycles=1083"


def test_sweep_problems_judge_bands_and_cal_fail():
    table = linear_table(step=40e6, top=3.9e9)
    good = [sweep_line(3.9e9 - 7 * 40e6 - 10e6, 7), sweep_line(3.9e9 - 7 * 40e6 - 30e6, 8)]
    problems, worst = logicloop.sweep_problems(table, good + ["sweep done"])
    assert problems == [] and worst == pytest.approx(0.25, abs=1e-3)

    far = [sweep_line(3.9e9 - 7 * 40e6 - 10e6, 9)]
    problems, worst = logicloop.sweep_problems(table, good + far)
    assert len(problems) == 1 and worst == pytest.approx(1.75, abs=1e-3)

    low, high = logicloop.reach(table)
    missed = [sweep_line(low - 20e6, 15, 0), sweep_line(high + 20e6, 0, 0)]
    assert len(logicloop.sweep_problems(table, good + missed)[0]) == 2
    wrongly = [sweep_line(3.9e9 - 7 * 40e6, 7, 1)]
    assert len(logicloop.sweep_problems(table, good + wrongly)[0]) == 1


def test_sweep_problems_reject_garbled_output():
    table = linear_table()
    with pytest.raises(LoopError):
        logicloop.sweep_problems(table, ["search ratio=12 band=x cal_fail=0 cycles=1"])
    with pytest.raises(LoopError):
        logicloop.sweep_problems(table, ["sweep done"])
    with pytest.raises(LoopError):
        logicloop.sweep_problems(table, [])


def test_deck_needs_the_logic_image(monkeypatch, tmp_path, table):
    monkeypatch.setattr(logicloop, "CONTROL", tmp_path / "missing.vvp")
    with pytest.raises(LoopError):
        logicloop.deck(logicloop.Case(table, 28.8))


def test_deck_passes_the_preset_taps(table):
    deck = logicloop.deck(logicloop.Case(table, 28.8, taps=(0.26, 0.5, 0.74)))
    assert "lpf_model r1=" in deck and "low=0.26 mid=0.5 high=0.74" in deck


@pytest.mark.parametrize("taps", [(0.74, 0.5, 0.26), (0.26, 0.74), (0.0, 0.5, 0.74), (0.26, 0.5, 1.2)])
def test_deck_refuses_taps_out_of_order(table, taps):
    with pytest.raises(LoopError):
        logicloop.deck(logicloop.Case(table, 28.8, taps=taps))


# ---------------------------------------------------------------- end band margin
def test_edge_margin_of_the_search():
    # drift 58.8 MHz and 0.2 of a 28.9 MHz step
    assert logicloop.edge_margin() == pytest.approx(58.8e6 + 0.2 * 28.9e6, rel=1e-5)


TWICE = "parameter logic [27:0] EDGE_MARGIN = 28'd5;\nparameter logic [27:0] EDGE_MARGIN = 28'd6;"


@pytest.mark.parametrize("text", ["", "parameter logic [27:0] EDGE_MARGIN = 28'hFF;", TWICE])
def test_edge_margin_garbled_or_missing(tmp_path, text):
    path = tmp_path / "band_search.sv"
    path.write_text(text)
    with pytest.raises(LoopError):
        logicloop.edge_margin(path)
    with pytest.raises(LoopError):
        logicloop.edge_margin(tmp_path / "none.sv")


def test_sweep_takes_the_edge_margin_inside_the_reach():
    table = linear_table(step=40e6, top=3.9e9, gain=300e6)
    low, high = logicloop.reach(table)
    edge = 60e6
    # inside the bare reach but within the margin of the end band's edge: must fail calibration
    near = [sweep_line(low + 20e6, 15, 1), sweep_line(high - 20e6, 0, 1)]
    assert logicloop.sweep_problems(table, near, edge=edge)[0] == []
    passed = [sweep_line(low + 20e6, 15, 0), sweep_line(high - 20e6, 0, 0)]
    assert len(logicloop.sweep_problems(table, passed, edge=edge)[0]) == 2
    # well past the margin: must pass
    inside = [sweep_line(low + edge + 20e6, 15, 1), sweep_line(high - edge - 20e6, 0, 1)]
    assert len(logicloop.sweep_problems(table, inside, edge=edge)[0]) == 2
    assert logicloop.sweep_problems(table, [sweep_line(low + edge + 20e6, 15, 0)], edge=edge)[0] == []


def test_sweep_needs_no_margin_inside_the_end_bands():
    table = linear_table(step=40e6, top=3.9e9, gain=300e6)
    bottom = float(table.at(15, logicloop.V0))
    inward = bottom + 10e6
    assert logicloop.sweep_problems(table, [sweep_line(inward, 15, 0)], edge=85e6)[0] == []
    assert len(logicloop.sweep_problems(table, [sweep_line(inward, 15, 1)], edge=85e6)[0]) == 1


def test_deck_ramps_the_oscillator_and_refuses_a_kick_with_it(table):
    deck = logicloop.deck(logicloop.Case(table, 28.552, ramp=(12e-6, 100e-6, -58.8e6)))
    assert "vkick kick 0 pwl(0 0 1.2e-05 0 0.000112 -0.0588)" in deck
    with pytest.raises(LoopError):
        logicloop.deck(logicloop.Case(table, 28.552, ramp=(12e-6, 100e-6, -58.8e6), kick=(1e-6, 1e-7, 1e6)))


# ---------------------------------------------------------------- restart and time-out checks

RESTART = ("restart again_ns=2400 single_band=5 single_tap=1 single_fail=0 single_cycles=1083 band=5 tap=1 "
           "cal_fail=0 cycles=1084 found=1")


def test_restart_matching_a_single_start_passes():
    fields = logicloop.status_fields(["sweep done", RESTART], "restart")
    assert fields["again_ns"] == 2400 and fields["cycles"] == 1084
    assert logicloop.restart_problems(fields) == []


@pytest.mark.parametrize("change, words", [
    ({"band": 4}, "band 4 in place of 5"),
    ({"tap": 0}, "tap 0 in place of 1"),
    ({"cal_fail": 1}, "cal_fail 1 in place of 0"),
    ({"cycles": 781}, "781 cycles against 1083"),
    ({"cycles": 1086}, "1086 cycles against 1083"),
    ({"found": 0}, "no result"),
])
def test_restart_unlike_a_single_start_fails(change, words):
    fields = {**logicloop.status_fields([RESTART], "restart"), **change}
    assert any(words in text for text in logicloop.restart_problems(fields))


@pytest.mark.parametrize("lines", [[], [RESTART, RESTART], [RESTART.replace("band=5", "band=x")],
                                   [RESTART.replace(" tap=1", " tap")]])
def test_restart_line_missing_or_garbled(lines):
    with pytest.raises(LoopError):
        logicloop.status_fields(lines, "restart")


def test_restart_result_missing_a_field():
    fields = logicloop.status_fields([RESTART.replace(" found=1", "")], "restart")
    with pytest.raises(LoopError):
        logicloop.restart_problems(fields)


UNLOCKED = "unlocked override=12 band=12 cycles=2048 found_seen=0 lock=0 lock_seen=0 cal_fail=1"


def test_unlocked_forced_band_passes_and_fails():
    fields = logicloop.status_fields([UNLOCKED], "unlocked")
    assert logicloop.unlocked_problems(fields, 2048, forced=True) == []
    assert logicloop.unlocked_problems(fields, 2048, forced=False) == ["band_found never rose in the search"]
    assert logicloop.unlocked_problems({**fields, "found_seen": 1}, 2048, forced=True) == [
        "band_found is set with a forced band"]
    assert logicloop.unlocked_problems({**fields, "cal_fail": 0}, 2048, forced=True) == ["cal_fail is not set"]
    assert logicloop.unlocked_problems({**fields, "lock_seen": 1}, 2048, forced=True) == ["lock is claimed"]


@pytest.mark.parametrize("cycles", [1024, 2047, 2051, 4096])
def test_unlocked_time_out_early_or_late_fails(cycles):
    fields = {**logicloop.status_fields([UNLOCKED], "unlocked"), "cycles": cycles}
    assert logicloop.unlocked_problems(fields, 2048, forced=True)


def test_unlocked_result_missing_a_field():
    with pytest.raises(LoopError):
        logicloop.unlocked_problems(logicloop.status_fields([UNLOCKED.replace(" lock_seen=0", "")], "unlocked"),
                                    2048, forced=True)


# ---------------------------------------------------------------- REF stops and offsets

@pytest.mark.parametrize("level, phase", [(0, 0.75), (1, 0.25)])
def test_gap_times_land_mid_phase_and_whole_cycles(table, level, phase):
    begin, end = logicloop.Case(table, 28.8, ref_gap=(14.003e-6, 2.001e-6, level)).gap_times()
    cycles = (begin - logicloop.REF_DELAY) * FREF
    assert cycles - np.floor(cycles) == pytest.approx(phase)
    assert abs(begin - 14.003e-6) <= 0.5 / FREF + 1e-15
    assert (end - begin) * FREF == pytest.approx(250)


def test_gap_times_refuse_a_garbled_stop(table):
    for gap in ((14e-6, 2e-6, 2), (14e-6, 0.0, 0), (0.5e-9, 1e-6, 1)):
        with pytest.raises(LoopError):
            logicloop.Case(table, 28.8, ref_gap=gap).gap_times()


def test_deck_gates_ref_only_with_a_stop(table):
    deck = logicloop.deck(logicloop.Case(table, 28.8, ref_gap=(14e-6, 2e-6, 1)))
    begin, end = logicloop.Case(table, 28.8, ref_gap=(14e-6, 2e-6, 1)).gap_times()
    assert f"{begin:.10g} 1" in deck and "+1*v(gate)" in deck
    assert "vgate gate 0 0\n" in logicloop.deck(logicloop.Case(table, 28.8))


@pytest.mark.parametrize("hertz", [3.6e5, -1.8e6])
def test_final_offset_is_the_phase_slope(hertz):
    result, _ = synthetic(lock_at=11e-6, settle_at=9e-6)
    ramp = Result(time=result.time, phase=hertz * result.time + 5.0, vctrl=result.vctrl, band=result.band,
                  status=result.status, cpu=1.0, points=result.points)
    assert logicloop.final_offset(ramp) == pytest.approx(hertz, rel=1e-6)
    short = Result(time=result.time[:10], phase=ramp.phase[:10], vctrl=result.vctrl[:10], band=result.band[:10],
                   status=result.status, cpu=1.0, points=10)
    with pytest.raises(LoopError):
        logicloop.final_offset(short)


def test_start_time_waits_out_a_ref_stop(table):
    plain = logicloop.Case(table, 28.8, again_at=2125)
    stopped = logicloop.Case(table, 28.8, again_at=2125, ref_gap=(14e-6, 2e-6, 0))
    late = logicloop.Case(table, 28.8, again_at=2125, ref_gap=(20e-6, 2e-6, 0))
    assert stopped.start_time(second=True) - plain.start_time(second=True) == pytest.approx(2e-6)
    assert late.start_time(second=True) == pytest.approx(plain.start_time(second=True))
    assert stopped.start_time() == pytest.approx(plain.start_time())
