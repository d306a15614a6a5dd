# ============================================================================
# test_closedloop.py  tests of the ten-cycle run's placement and prediction
# ============================================================================
import numpy as np
import pytest

from pllsim import closedloop, model


def lock(n_int=28, n_frac=1 << 19, dither=0):
    return closedloop.Lock(band=7, code=3, n_int=n_int, n_frac=n_frac, dither=dither,
                           pump=0.6, vctrl=0.6, c1=0.6, offset=0.4e-9)


def test_shift_of_an_integer_ratio_is_zero():
    settled = lock(n_frac=0)
    words = model.mash_words(28, 0, 0, 3)
    assert closedloop.mean_line_shift(words, True, settled) == pytest.approx(0.0, abs=1e-9)


def test_shift_follows_the_modulator_sequence():
    settled = lock()
    words = model.mash_words(28, 1 << 19, 0, 5)
    sequence = np.array(model.mash_words(28, 1 << 19, 0, 5 + closedloop.LONG_RUN)[4:4 + closedloop.LONG_RUN]) + 16
    excess = np.concatenate(([0.0], np.cumsum(sequence - 28.5)))[:-1]
    assert closedloop.mean_line_shift(words, True, settled) == pytest.approx(excess.mean(), abs=1e-12)


def test_shift_sign_at_one_half():
    # At 28.5 with no dither the words run 12 12 13 13 from the second edge. An edge that opens
    # two short cycles sits half a VCO period after the mean line, one that opens two long
    # cycles half a period before it.
    settled = lock()
    words = model.mash_words(28, 1 << 19, 0, 8)
    assert words[1:5] == [12, 12, 13, 13]
    shifts = [closedloop.mean_line_shift(words[:count], True, settled) for count in (2, 3, 4, 5)]
    assert shifts == pytest.approx([-0.5, 0.0, 0.5, 0.0], abs=1e-3)


def test_reset_word_when_fb_starts_low():
    settled = lock()
    words = model.mash_words(28, 1 << 19, 0, 4)
    closedloop.mean_line_shift([0] + words[1:], False, settled)
    with pytest.raises(closedloop.LoopError):
        closedloop.mean_line_shift([0] + words[1:], True, settled)


def test_wrong_words_fail():
    settled = lock()
    words = model.mash_words(28, 1 << 19, 0, 4)
    with pytest.raises(closedloop.LoopError):
        closedloop.mean_line_shift(words[:-1] + [words[-1] + 1], True, settled)



def test_line_shift_matches_the_observed_words():
    settled = lock(n_frac=838861, dither=1)
    words = model.mash_words(28, 838861, 1, closedloop.ANCHOR + 1)
    assert closedloop.line_shift(settled) == pytest.approx(closedloop.mean_line_shift(words, True, settled), abs=1e-12)
    assert closedloop.line_shift(settled, 3) != pytest.approx(closedloop.line_shift(settled, 2), abs=1e-6)


# ---------------------------------------------------------------- oscillator pin and run figures

def test_oscillator_pin_of_the_design():
    assert closedloop.oscillator_pin() == "v(vctrl)"


def test_oscillator_pin_follows_a_cut(tmp_path):
    text = (closedloop.ROOT / "spice" / "pll_analog.sp").read_text()
    cut = text.replace("xosc vctrl ", "xosc vctrl_osc ", 1)
    assert cut != text
    (tmp_path / "pll_analog.sp").write_text(cut)
    assert closedloop.oscillator_pin(tmp_path / "pll_analog.sp") == "v(xpll.vctrl_osc)"
    (tmp_path / "twice.sp").write_text(cut.replace(".ends pll_analog", "xosc vctrl band3\n.ends pll_analog"))
    with pytest.raises(closedloop.LoopError):
        closedloop.oscillator_pin(tmp_path / "twice.sp")


def test_second_step_only_while_ref_is_low():
    lines = closedloop._controls(1.2, 1, 2e-9)
    reference = next(line for line in lines if line.startswith("bref "))
    assert f"{closedloop.SECOND_AFTER * 8e-9 - closedloop.SWITCH_LEAD:.6g}?2e-09:0" in reference
    for delay in (0.0, -1e-9, 3e-9):
        with pytest.raises(closedloop.LoopError):
            closedloop._controls(1.2, 1, delay)


def test_model_cycles_need_an_edge_after_the_anchor(tmp_path):
    with pytest.raises(closedloop.LoopError):
        closedloop.model_cycles(model.Loop(), lock(), tmp_path, closedloop.ANCHOR)


# ---------------------------------------------------------------- drift of the held oscillator

def drift_record(step_hz=-2e6, ramp_v=0.0, at=30e-9, stop=120e-9):
    """Oscillator at 3.6 GHz that changes by step_hz at at, while VCTRL rises by ramp_v from at to
    at + 10 ns and then holds."""
    before = np.arange(0.0, at, 1 / 3.6e9)
    after = before[-1] + np.arange(1, int((stop - before[-1]) * (3.6e9 + step_hz)) + 1) / (3.6e9 + step_hz)
    time = np.linspace(0.0, stop, 12001)
    vctrl = 0.56 + ramp_v * np.clip((time - at) / 10e-9, 0.0, 1.0)
    return closedloop.Drift(time, vctrl, np.concatenate((before, after)))


def test_drift_follows_the_oscillator():
    change = closedloop.drift_change(drift_record(), 250e6, [40e-9, 90e-9], [48e-9, 98e-9])
    assert change == pytest.approx([-2e6, -2e6], abs=0.05e6)
    early = closedloop.drift_change(drift_record(), 250e6, [19e-9], [25e-9])
    assert early == pytest.approx([0.0], abs=0.05e6)


def test_drift_takes_out_the_held_vctrl():
    # VCTRL 4 mV higher at 250 MHz/V with the frequency steady is a drift of -1 MHz at fixed VCTRL.
    change = closedloop.drift_change(drift_record(step_hz=0.0, ramp_v=4e-3), 250e6, [60e-9], [68e-9])
    assert change == pytest.approx([-1e6], abs=0.05e6)
    rising = closedloop.drift_change(drift_record(step_hz=1e6, ramp_v=0.0), 250e6, [60e-9], [68e-9])
    assert rising == pytest.approx([1e6], abs=0.05e6)


def test_drift_outside_the_run_fails():
    record = drift_record(stop=80e-9)
    with pytest.raises(closedloop.LoopError):
        closedloop.drift_change(record, 250e6, [90e-9], [98e-9])
    with pytest.raises(closedloop.LoopError):
        closedloop.drift_change(record, 250e6, [60e-9], [50e-9])
    with pytest.raises(closedloop.LoopError):
        closedloop.drift_change(closedloop.Drift(record.time, record.vctrl, np.array([])), 250e6, [40e-9], [48e-9])
    late = closedloop.Drift(record.time[record.time > 20e-9], record.vctrl[record.time > 20e-9], record.edges)
    with pytest.raises(closedloop.LoopError):
        closedloop.drift_change(late, 250e6, [40e-9], [48e-9])


def test_run_stop_covers_the_cycles():
    stop = closedloop.run_stop(lock())
    earliest = closedloop.PROBE_STOP + closedloop.PLACE_AFTER + closedloop.RELEASE
    assert stop > earliest + (closedloop.CYCLES + 1) * 8e-9
