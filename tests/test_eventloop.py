# ============================================================================
# test_eventloop.py  known answers of the edge-stepped loop
# ============================================================================
import numpy as np
import pytest

from pllsim import eventloop, loopmath
from pllsim.measure import MeasurementError

FILTER = loopmath.Filter(12.8e3, 60e-12, 0.6e-12, 8.5e3, 2.0e-12)
LOOP   = eventloop.Locked(FILTER, 50e-6, 50e-6, 2.5e-6, 430e-12, 280e6, 0.9e-9)
FREF   = 125e6


@pytest.mark.parametrize("mode", [eventloop.PULSE, eventloop.IMPULSE])
def test_integer_ratio_holds_still(mode):
    error = eventloop.run(LOOP, np.full(1200, 29.0), 29.0, mode)
    assert np.ptp(error[-400:]) < 1e-16


@pytest.mark.parametrize("mode", [eventloop.PULSE, eventloop.IMPULSE])
@pytest.mark.parametrize("extra", [1, -1])
def test_one_count_more_moves_the_output_one_vco_cycle(mode, extra):
    words = np.full(3000, 29.0)
    words[1000] += extra
    error = eventloop.run(LOOP, words, 29.0, mode, settle=0)
    shift = error[-200:].mean() - error[900:1000].mean()
    assert shift == pytest.approx(extra / (29.0 * FREF), rel=0.01)


def test_step_response_peaks_as_the_linear_loop():
    words = np.full(4000, 29.0)
    words[1000] += 1
    error = eventloop.run(LOOP, words, 29.0, eventloop.IMPULSE, settle=0)
    response = (error[1000:2500] - error[900:1000].mean()) / (error[-200:].mean() - error[900:1000].mean())
    figures = loopmath.loop_figures(FILTER, 50e-6, 280e6, 29.0, delay=0.9e-9 + 4e-9)
    # a second-order loop with about 60 degrees of margin overshoots by 10 to 30 %
    assert 1.1 < response.max() < 1.3 and figures.phase_margin_deg > 55


def test_pulse_and_impulse_agree_for_small_errors():
    generator = np.random.default_rng(5)
    words = 29.0 + np.diff(np.concatenate(([0], generator.integers(0, 2, 2999))))
    ratio = float(np.mean(words))
    pulse = eventloop.run(LOOP, words, ratio, eventloop.PULSE)
    impulse = eventloop.run(LOOP, words, ratio, eventloop.IMPULSE)
    assert np.std(pulse - impulse) < 0.05 * np.std(pulse)


def test_bad_inputs_fail():
    words = np.full(1200, 29.0)
    with pytest.raises(MeasurementError):
        eventloop.run(LOOP, words, 29.0, "linear")
    with pytest.raises(MeasurementError):
        eventloop.run(LOOP, words, 28.5)
    garbled = words.copy()
    garbled[7] = np.nan
    with pytest.raises(MeasurementError):
        eventloop.run(LOOP, garbled, 29.0)
    with pytest.raises(MeasurementError):
        eventloop.run(LOOP, words[:100], 29.0)
    with pytest.raises(MeasurementError):
        eventloop.run(eventloop.Locked(FILTER, 50e-6, 0.0, 2.5e-6, 430e-12, 280e6, 0.9e-9), words, 29.0)
    # a loop that can't follow a jump of 20 counts loses its cycle
    jump = words.copy()
    jump[600] += 20
    with pytest.raises(MeasurementError):
        eventloop.run(LOOP, jump, float(np.mean(jump)))
