# ============================================================================
# test_ref_spur.py  known answers of the reference spur measurement
# ============================================================================
import math

import numpy as np
import pytest

from pllsim import refspur
from pllsim.measure import MeasurementError

FREF   = 125e6
PERIOD = 1 / FREF
KVCO   = 250e6
WINDOW = 8


def ripple(amplitude, periods=48, start=1.3e-9, phase=0.4, harmonic=1, drift=0.0, decay=None):
    """VCTRL of a lock at 0.6 V on a ngspice-like uneven time grid: a line at harmonic x fref of
    peak amplitude, with a drift (V/s) and, where decay (s) is given, a line that dies out."""
    generator = np.random.default_rng(3)
    steps = generator.uniform(5e-12, 60e-12, int(periods * PERIOD / 30e-12) + 400)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= start + periods * PERIOD + 0.1e-9]
    angle = 2 * np.pi * harmonic * FREF * (time - start) + phase
    envelope = 1.0 if decay is None else np.exp(-time / decay)
    return time, 0.6 + drift * time + amplitude * envelope * np.cos(angle)


def test_known_amplitude_gives_known_spur():
    time, value = ripple(1e-3)
    line = refspur.reference_line(time, value, 1.3e-9, FREF, WINDOW)
    assert line.amplitude == pytest.approx(1e-3, rel=1e-3)
    assert line.windows == 6
    # 250 MHz/V x 1 mV / 250 MHz = 1e-3, so the spur is -60 dBc
    assert refspur.spur_dbc(KVCO, line.amplitude, FREF) == pytest.approx(-60.0, abs=0.05)


def test_doubled_ripple_reads_6_db_higher():
    readings = []
    for amplitude in (1e-3, 2e-3):
        time, value = ripple(amplitude)
        line = refspur.reference_line(time, value, 1.3e-9, FREF, WINDOW)
        readings.append(refspur.spur_dbc(KVCO, line.amplitude, FREF))
    assert readings[1] - readings[0] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_sign_and_phase_of_the_ripple_do_not_matter():
    amplitudes = []
    for phase in (0.4, 0.4 + np.pi, 2.0):
        time, value = ripple(1e-3, phase=phase)
        amplitudes.append(refspur.reference_line(time, value, 1.3e-9, FREF, WINDOW).amplitude)
    assert amplitudes == pytest.approx([1e-3] * 3, rel=1e-3)


def test_line_phase_follows_the_reference_edge():
    # a ripple that peaks a quarter period after the REF edge lags it by 90 degrees
    time, value = ripple(1e-3, phase=-np.pi / 2)
    line = refspur.reference_line(time, value, 1.3e-9, FREF, WINDOW)
    assert np.angle(line.last, deg=True) == pytest.approx(-90.0, abs=0.5)


def test_second_harmonic_and_drift_are_not_the_reference_line():
    time, value = ripple(1e-3, harmonic=2, drift=2e3)
    time, plain = ripple(0.0, drift=2e3)
    with_line = value + 1e-4 * np.cos(2 * np.pi * FREF * (time - 1.3e-9))
    assert refspur.reference_line(time, with_line, 1.3e-9, FREF, WINDOW).amplitude == pytest.approx(1e-4, rel=1e-2)
    with pytest.raises(MeasurementError, match="no ripple"):
        refspur.reference_line(time, plain, 1.3e-9, FREF, WINDOW)


def test_settling_record_is_not_periodic():
    time, value = ripple(1e-3, decay=150e-9)
    with pytest.raises(MeasurementError, match="not periodic"):
        refspur.reference_line(time, value, 1.3e-9, FREF, WINDOW)


def test_short_record_fails():
    time, value = ripple(1e-3, periods=12)
    with pytest.raises(MeasurementError, match="fewer than 2"):
        refspur.reference_line(time, value, 1.3e-9, FREF, WINDOW)


@pytest.mark.parametrize("garble", ["nan", "length", "text", "reversed"])
def test_garbled_record_fails(garble):
    time, value = ripple(1e-3)
    if garble == "nan":
        value[100] = np.nan
    elif garble == "length":
        value = value[:-1]
    elif garble == "text":
        value = ["0.6"] * (time.size - 1) + ["high"]
    else:
        time = time[::-1]
    with pytest.raises(MeasurementError):
        refspur.reference_line(time, value, 1.3e-9, FREF, WINDOW)


def test_missing_record_fails():
    with pytest.raises(MeasurementError):
        refspur.reference_line([], [], 1.3e-9, FREF, WINDOW)
    with pytest.raises(MeasurementError):
        refspur.reference_line(None, None, 1.3e-9, FREF, WINDOW)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-3), (KVCO, 0.0), (-KVCO, 1e-3), (KVCO, float("nan"))])
def test_spur_needs_positive_inputs(kvco, amplitude):
    with pytest.raises(MeasurementError):
        refspur.spur_dbc(kvco, amplitude, FREF)


def test_two_point_tuning():
    # 3.55 GHz at 0.5 V and 3.60 GHz at 0.7 V: 250 MHz/V, 3.575 GHz at 0.6 V
    tuning = refspur.two_point_tuning([0.5, 0.7], [3.55e9, 3.60e9], [2.4e-12, 2.0e-12], 3.575e9)
    assert tuning.vlock == pytest.approx(0.6)
    assert tuning.kvco == pytest.approx(250e6)
    assert tuning.cv0 == pytest.approx(math.sqrt(2.4e-12 * 2.0e-12))
    assert tuning.cvk == pytest.approx(math.log(2.0 / 2.4) / 0.2)


def test_two_point_tuning_order_and_reach():
    with pytest.raises(MeasurementError):
        refspur.two_point_tuning([0.7, 0.5], [3.60e9, 3.55e9], [2.0e-12, 2.4e-12], 3.575e9)
    with pytest.raises(MeasurementError, match="falls"):
        refspur.two_point_tuning([0.5, 0.7], [3.60e9, 3.55e9], [2.4e-12, 2.0e-12], 3.575e9)
    with pytest.raises(MeasurementError, match="outside"):
        refspur.two_point_tuning([0.5, 0.7], [3.55e9, 3.60e9], [2.4e-12, 2.0e-12], 3.70e9)
    with pytest.raises(MeasurementError):
        refspur.two_point_tuning([0.5], [3.55e9], [2.4e-12], 3.575e9)
