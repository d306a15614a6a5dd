# ============================================================================
# test_spur.py  known answers of the fractional spur measurement
# ============================================================================
import math

import numpy as np
import pytest
from scipy import signal

from pllsim import spur
from pllsim.measure import MeasurementError

FREF   = 125e6
RATIO  = 28.16          # 5 MHz is the sixth harmonic of the fraction
CYCLES = 1 << 14


def shaped_noise(count, seed=7, floor_dbc=-85.0, offset=5e6):
    """Timing error (s) of second-order shaped noise through a 1.5 MHz loop, scaled so that one bin
    at offset reads floor_dbc over the whole record."""
    generator = np.random.default_rng(seed)
    white = generator.standard_normal(count + 4098)
    shaped = np.cumsum(np.diff(white, 2))
    b, a = signal.bilinear([1.0], [1 / (2 * np.pi * 1.5e6) ** 2, 1.414 / (2 * np.pi * 1.5e6), 1.0], FREF)
    phase = signal.lfilter(b, a, shaped)[4096:4096 + count]
    phase -= phase.mean()
    level = spur.amplitudes(phase)
    centre = int(round(offset / (FREF / count)))
    bins = level[centre + 8:centre + 48]
    scale = 10 ** (floor_dbc / 20) * 2 / math.sqrt(np.median(bins ** 2) / math.log(2))
    return scale * phase / (2 * np.pi * RATIO * FREF)


def line(count, dbc, offset=5e6, start=0.3):
    beta = 2 * 10 ** (dbc / 20)
    phase = beta * np.sin(2 * np.pi * offset / FREF * np.arange(count) + start)
    return phase / (2 * np.pi * RATIO * FREF)


def at(found, offset):
    chosen = [item for item in found if math.isclose(item.offset, offset, rel_tol=1e-6)]
    assert len(chosen) == 1
    return chosen[0]


def test_offsets_of_a_fraction():
    assert spur.offsets(FREF, 28.16, 8)[:2] == pytest.approx([20e6, 40e6])
    assert 5e6 in [pytest.approx(value) for value in spur.offsets(FREF, 28.16, 8)]
    with pytest.raises(MeasurementError):
        spur.offsets(FREF, 29.0)


@pytest.mark.parametrize("seed", [7, 8])
def test_line_buried_in_shaped_noise(seed):
    noise = shaped_noise(CYCLES, seed)
    error = noise + line(CYCLES, -60.0)
    assert spur.noise(error, FREF, RATIO)[0] > -55.0
    found = at(spur.lines(error, FREF, RATIO), 5e6)
    assert found.found
    assert found.level == pytest.approx(-60.0, abs=1.0) and found.half == pytest.approx(-60.0, abs=1.0)
    assert spur.worst(spur.lines(error, FREF, RATIO)).bound == pytest.approx(-60.0, abs=1.0)


def test_a_line_twice_as_large_reads_6_db_higher():
    error = shaped_noise(CYCLES) + line(CYCLES, -54.0)
    assert at(spur.lines(error, FREF, RATIO), 5e6).level == pytest.approx(-54.0, abs=1.0)


@pytest.mark.parametrize("seed", [7, 8, 9])
def test_shaped_noise_alone_is_no_line(seed):
    found = spur.lines(shaped_noise(CYCLES, seed), FREF, RATIO)
    assert not any(item.found for item in found)
    # the figure is then the detection limit, DETECT_DB above the noise of one bin
    chosen = at(found, 5e6)
    assert chosen.floor == pytest.approx(-85.0, abs=3.0)
    assert chosen.half_floor == pytest.approx(chosen.floor + 3.0, abs=3.0)
    assert chosen.bound == pytest.approx(chosen.half_floor + spur.DETECT_DB)


def test_noise_that_falls_with_the_record_is_no_line():
    # noise 5 dB above the line hides it: the level falls at half the record, so it is not a line
    error = shaped_noise(CYCLES, floor_dbc=-55.0) + line(CYCLES, -60.0)
    assert not at(spur.lines(error, FREF, RATIO), 5e6).found


def test_short_or_garbled_records_fail():
    with pytest.raises(MeasurementError):
        spur.lines(shaped_noise(CYCLES // 2), FREF, RATIO)
    bad = shaped_noise(CYCLES)
    bad[100] = np.nan
    with pytest.raises(MeasurementError):
        spur.lines(bad, FREF, RATIO)
    with pytest.raises(MeasurementError):
        spur.lines("garbled", FREF, RATIO)
    with pytest.raises(MeasurementError):
        spur.worst([])


def test_integrated_noise_of_a_tone():
    # a tone of peak 0.01 rad holds 5e-5 rad^2 (-43 dB); its rms timing error is 0.01/sqrt(2)/(2 pi N fref)
    error = line(CYCLES, 20 * math.log10(0.005), offset=FREF * 1000 / CYCLES)
    power, rms = spur.noise(error, FREF, RATIO)
    assert power == pytest.approx(10 * math.log10(5e-5), abs=0.05)
    assert rms == pytest.approx(0.01 / math.sqrt(2) / (2 * math.pi * RATIO * FREF), rel=0.01)


def test_align_finds_a_stretch_in_both_directions():
    reference = shaped_noise(3000, seed=3)
    index, correlation = spur.align(reference[1234:1834] + 1e-12, reference)
    assert index == 1234 and correlation == pytest.approx(1.0)
    index, correlation = spur.align(reference[100:700], reference)
    assert index == 100
    # a record of another loop fits nowhere
    assert spur.align(shaped_noise(600, seed=4), reference)[1] < 0.5
    with pytest.raises(MeasurementError):
        spur.align(reference, reference[:100])


def test_offsets_within_a_bin_are_one():
    # the half LSB of dither parts the images of 0.8 by tens of Hz; its fifth harmonic falls at 417 Hz,
    # which no record resolves, so lines() passes it by
    found = spur.offsets(FREF, 28 + (838861 + 0.5) / 2 ** 20, 8)
    assert found == pytest.approx([25e6, 50e6, 417.2], abs=1e3)
    assert 417.2 not in [pytest.approx(line.offset, abs=1) for line in spur.lines(shaped_noise(CYCLES), FREF, 28.8)]
