# ============================================================================
# test_phase.py  spacing of the eight buffered phases
# ============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllsim import ngspice, phase
from pllsim.measure import MeasurementError

FREQUENCY = 3.6e9
VDD       = 1.2
STEP      = 1e-12


def taps(offsets, stop=3.2e-9, frequency=FREQUENCY, step=STEP):
    """Eight rail-to-rail sines, tap k lagging ck0 by offsets[k] degrees."""
    time = np.arange(0.0, stop, step)
    waves = [VDD / 2 * (1 - np.cos(2 * np.pi * frequency * time - np.radians(offset))) for offset in offsets]
    return time, waves


def offsets_of(spacings):
    """Phases of ck0..ck7 after ck0 for the spacings of pairs 0..6."""
    return np.concatenate(([0.0], np.cumsum(spacings)))


def table(time, waves):
    return {"time": time, **{f"v(ck{tap})": wave for tap, wave in enumerate(waves)}}


# ---------------------------------------------------------------- known spacings

def test_even_spacing_reads_zero():
    found = phase.spacing(*taps(offsets_of([45.0] * 7)), VDD / 2)
    assert found.worst == pytest.approx(0.0, abs=0.01)
    assert found.frequency == pytest.approx(FREQUENCY, rel=1e-4)
    assert found.spacings.sum() == pytest.approx(360.0)


def test_known_error_is_read():
    # ck3 is 2 deg late: pair 2 reads 47 deg and pair 3 43 deg
    spacings = [45.0, 45.0, 47.0, 43.0, 45.0, 45.0, 45.0]
    found = phase.spacing(*taps(offsets_of(spacings)), VDD / 2)
    assert found.spacings[2] == pytest.approx(47.0, abs=0.02)
    assert found.spacings[3] == pytest.approx(43.0, abs=0.02)
    assert found.worst == pytest.approx(2.0, abs=0.02)


def test_closing_pair_is_read():
    # ck7 4 deg early leaves 49 deg from ck7 to the next ck0
    found = phase.spacing(*taps(offsets_of([45.0] * 6 + [41.0])), VDD / 2)
    assert found.spacings[7] == pytest.approx(49.0, abs=0.02)
    assert found.worst_pair == 7
    assert found.worst == pytest.approx(4.0, abs=0.02)


@pytest.mark.parametrize("first, second, pair, worst", [(3.0, 1.5, 1, 3.0), (1.5, 3.0, 4, 3.0)])
def test_worst_pair_in_both_orders(first, second, pair, worst):
    spacings = [45.0] * 7
    spacings[1] += first
    spacings[2] -= first / 2
    spacings[3] -= first / 2
    spacings[4] -= second
    spacings[5] += second / 2
    spacings[6] += second / 2
    found = phase.spacing(*taps(offsets_of(spacings)), VDD / 2)
    assert found.worst_pair == pair
    assert found.worst == pytest.approx(worst, abs=0.02)


def test_rising_crossings_are_timed():
    # ck3 sits 0.1 V low, so it crosses VDD/2 later on its rising edge and earlier on its falling one
    time, waves = taps(offsets_of([45.0] * 7))
    waves[3] = waves[3] - 0.1
    shift = np.degrees(np.arcsin(0.1 / (VDD / 2)))
    found = phase.spacing(time, waves, VDD / 2)
    assert found.spacings[2] == pytest.approx(45.0 + shift, abs=0.02)
    assert found.spacings[3] == pytest.approx(45.0 - shift, abs=0.02)


def test_reversed_rotation_reads_large():
    found = phase.spacing(*taps(offsets_of([-45.0] * 7)), VDD / 2)
    assert found.worst > 45.0


def test_read_takes_the_table():
    found = phase.read(table(*taps(offsets_of([45.0] * 7))), VDD / 2)
    assert found.worst == pytest.approx(0.0, abs=0.01)


# ---------------------------------------------------------------- records that must fail

def test_missing_tap_fails():
    time, waves = taps(offsets_of([45.0] * 7))
    record = table(time, waves)
    del record["v(ck5)"]
    with pytest.raises(MeasurementError):
        phase.read(record, VDD / 2)
    with pytest.raises(MeasurementError):
        phase.spacing(time, waves[:7], VDD / 2)


def test_flat_tap_fails():
    time, waves = taps(offsets_of([45.0] * 7))
    waves[3] = np.full(time.size, VDD)
    with pytest.raises(MeasurementError):
        phase.spacing(time, waves, VDD / 2)


def test_short_record_fails():
    time, waves = taps(offsets_of([45.0] * 7), stop=2.5 / FREQUENCY)
    with pytest.raises(MeasurementError):
        phase.spacing(time, waves, VDD / 2)


def test_garbled_record_fails():
    time, waves = taps(offsets_of([45.0] * 7))
    waves[2] = waves[2].copy()
    waves[2][500] = np.nan
    with pytest.raises(MeasurementError):
        phase.spacing(time, waves, VDD / 2)
    with pytest.raises(MeasurementError):
        phase.spacing(time[::-1], waves, VDD / 2)
    with pytest.raises(MeasurementError):
        phase.spacing(time, [wave[:-10] for wave in waves], VDD / 2)


def test_unsettled_record_fails():
    # ck2 drifts 1 deg a cycle
    time, waves = taps(offsets_of([45.0] * 7))
    drift = 2 * np.pi * FREQUENCY * time * np.radians(1.0) / (2 * np.pi)
    waves[2] = VDD / 2 * (1 - np.cos(2 * np.pi * FREQUENCY * time - np.radians(90.0) - drift))
    with pytest.raises(MeasurementError):
        phase.spacing(time, waves, VDD / 2)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "phase.dat"
    path.write_text("time v(ck0) v(ck1)\n0 0.1\n")
    with pytest.raises(Exception):
        phase.read(ngspice.read_table(path), VDD / 2)


# ---------------------------------------------------------------- post script

def post_module():
    path = Path(__file__).resolve().parent.parent / "benches" / "phase_post.py"
    spec = importlib.util.spec_from_file_location("phase_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_run(folder, spacings, analyses=3):
    time, waves = taps(offsets_of(spacings))
    rows = np.column_stack([time, *waves])
    names = " ".join(["time"] + [f"v(ck{tap})" for tap in range(8)])
    np.savetxt(folder / "phase.dat", rows, header=names, comments="")
    (folder / "run.log").write_text("Total analysis time (seconds) = 6\n" * analyses)


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [45.0, 45.0, 47.5, 42.5, 45.0, 45.0, 45.0])
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post_module().main()
    values = ngspice.values(capsys.readouterr().out)
    assert values["spacing_err_deg"] == pytest.approx(2.5, abs=0.02)
    assert values["worst_pair"] in (2, 3)
    assert values["f_ghz"] == pytest.approx(3.6, rel=1e-4)
    assert values["cpu_min"] == pytest.approx(0.3)


def test_post_fails_without_every_run(tmp_path, monkeypatch):
    write_run(tmp_path, [45.0] * 7, analyses=2)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        post_module().main()
