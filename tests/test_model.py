# ============================================================================
# test_model.py  tests of the behavioural loop deck's measurements
# ============================================================================
from dataclasses import replace

import numpy as np
import pytest

from pllsim import model


def test_timing_error_of_a_phase_ramp():
    loop = model.Loop()
    time = np.linspace(0.0, 200e-9, 2001)
    slope = 3e6                                   # excess cycles a second
    edges, error = model.timing_error(time, slope * time, 1e-9, loop)

    assert edges[1] - edges[0] == pytest.approx(8e-9)
    expected = 1e-9 + slope * edges / (loop.ratio * loop.fref)
    assert error == pytest.approx(expected, rel=1e-9, abs=1e-15)

    # a lagging VCO reads negative
    _, lagging = model.timing_error(time, -slope * time, 1e-9, loop)
    assert lagging[-1] < lagging[0]


def test_timing_error_rejects_bad_input():
    loop = model.Loop()
    time = np.linspace(0.0, 200e-9, 101)
    with pytest.raises(model.ModelError):
        model.timing_error(time, np.zeros(100), 1e-9, loop)
    with pytest.raises(model.ModelError):
        model.timing_error(time, np.full(101, np.nan), 1e-9, loop)
    with pytest.raises(model.ModelError):
        model.timing_error(time[:20], np.zeros(20), 1e-9, loop)


def test_reference_delay_follows_the_phase_error():
    base = model.Loop(phase_error=2e-9)
    later = replace(base, phase_error=1e-9)
    assert model.reference_delay(later) - model.reference_delay(base) == pytest.approx(1e-9, abs=1e-15)


def test_reference_delay_refuses_an_edge_before_release():
    with pytest.raises(model.ModelError):
        model.reference_delay(model.Loop(phase_error=5e-9, release=3.9e-9))


def test_mash_words_of_one_half():
    words = model.mash_words(28, 1 << 19, 0, 12)
    assert set(words[4:]) <= {11, 12, 13}
    assert np.mean(np.array(words[4:]) + 16) == pytest.approx(28.5, abs=0.1)


LPF = """* filter
.subckt lpf in vctrl preset sel1 sel0 vdd vss
XR1 in c1 vss rppd w=1e-6 l=46.44e-6 m=1 b=0
XC1 c1 vss cap_cmim w=50u l=50u m=16
XR3 in vctrl vss rppd w=1e-6 l=54.22e-6 m=1 b=0
XC3 vctrl vss cap_cmim w=13.6u l=13.6u m=1
XC5 vctrl vss cparasitic C=10f
.ends
.subckt other a vss
XR9 a vss vss rppd w=1e-6 l=2e-6 m=1 b=0
.ends
"""


def test_filter_devices_of_the_lpf_only():
    devices = model.filter_devices(LPF)
    assert [(kind, a, b) for kind, a, b, _ in devices] == [
        ("r", "in", "c1"), ("r", "in", "vctrl"), ("c", "c1", "vss"), ("c", "vctrl", "vss"), ("c", "vctrl", "vss")]
    assert devices[4][3] == "cparasitic C=10f"
    lines = model.filter_deck_lines(devices[:1] + devices[4:])
    assert lines == ["vt0 t0 0 dc 1", "xt0 t0 0 0 rppd w=1e-6 l=46.44e-6 m=1 b=0",
                     "vt1 t1 0 dc 0 ac 1", "xt1 t1 0 cparasitic C=10f"]


def test_filter_devices_need_the_lpf():
    with pytest.raises(model.ModelError):
        model.filter_devices(LPF.replace("subckt lpf", "subckt filter"))
