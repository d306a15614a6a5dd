# ============================================================================
# test_isf.py  impulse sensitivity and phase-noise arithmetic
# ============================================================================
import math

import numpy as np
import pytest

from pllsim import isf
from pllsim.measure import MeasurementError

FREQUENCY = 3.6e9
PERIOD    = 1 / FREQUENCY
SETTLE    = 1.2          # cycles, decay of the synthetic amplitude transient


def kicked(steps, start=20 * PERIOD, spacing=4.05, lag=0.4, points=200, tail=8, moving=None):
    """Two-phase sinusoids of a kicked run and its control. Both drift alike;
    the kicked one steps by steps[j] cycles at each kick, settling as
    1 - lag exp(-t / SETTLE). After kick moving the phase keeps moving by a
    tenth of its step each cycle. Returns (time, kicked difference, control
    difference, kicks)."""
    kicks = start + spacing * PERIOD * np.arange(len(steps))
    stop = kicks[-1] + tail * PERIOD
    time = np.arange(0.0, stop, PERIOD / points)
    control = FREQUENCY * time + 3e-4 * (time / stop) ** 2 + 1e-4 * np.sin(2 * np.pi * time / stop)
    cycles = control.copy()
    for number, (kick, step) in enumerate(zip(kicks, steps)):
        since = np.clip(time - kick, 0, None) * FREQUENCY
        cycles += np.where(time > kick, step * (1 - lag * np.exp(-since / SETTLE)), 0.0)
        if number == moving:
            cycles += 0.1 * step * since

    def pair(phase):
        positive = 0.6 + 0.5 * np.sin(2 * np.pi * phase)
        negative = 0.6 - 0.5 * np.sin(2 * np.pi * phase)
        return positive - negative
    return time, pair(cycles), pair(control), kicks


def measured(steps, **options):
    time, difference, reference, kicks = kicked(steps, **options)
    return isf.fit_steps(isf.edges(time, difference)[0], isf.edges(time, reference)[0], kicks, PERIOD)[0]


# ---------------------------------------------------------------- phase steps

def test_steps_of_known_size_and_sign():
    steps = 1e-4 * np.sin(2 * np.pi * np.arange(20) / 20 + 0.3) + 2e-5
    found = measured(steps)
    assert found == pytest.approx(steps, abs=2e-6)
    assert np.sign(found[5]) == np.sign(steps[5]) and np.sign(found[15]) == np.sign(steps[15])


def test_unequal_steps_in_both_orders():
    steps = np.array([4e-5, -1e-4, 2e-5, 8e-5, -3e-5, 6e-5])
    assert measured(steps) == pytest.approx(steps, abs=2e-6)
    assert measured(steps[::-1]) == pytest.approx(steps[::-1], abs=2e-6)


def test_steps_without_transient():
    steps = np.array([4e-5, -1e-4, 2e-5])
    assert measured(steps, lag=0.0) == pytest.approx(steps, abs=2e-6)


def test_no_crossings():
    time = np.linspace(0, 10e-9, 2000)
    with pytest.raises(MeasurementError):
        isf.edges(time, np.full(time.size, 0.3))


def test_nan_in_tap():
    time, difference, _, _ = kicked(np.full(4, 1e-4))
    difference[500] = np.nan
    with pytest.raises(MeasurementError):
        isf.edges(time, difference)


def test_kick_with_no_settled_phase():
    time, difference, reference, kicks = kicked(np.full(4, 1e-4), tail=1.2)
    with pytest.raises(MeasurementError):
        isf.fit_steps(isf.edges(time, difference)[0], isf.edges(time, reference)[0], kicks, PERIOD)


def test_kick_that_leaves_the_phase_moving():
    time, difference, reference, kicks = kicked(np.full(8, 1e-4), moving=3)
    with pytest.raises(MeasurementError):
        isf.fit_steps(isf.edges(time, difference)[0], isf.edges(time, reference)[0], kicks, PERIOD)


def test_runs_that_differ_before_the_kicks():
    time, difference, reference, kicks = kicked(np.full(4, 1e-4))
    late = isf.edges(time, reference)[0] + 0.01 * PERIOD
    with pytest.raises(MeasurementError):
        isf.fit_steps(isf.edges(time, difference)[0], late, kicks, PERIOD)


def test_kick_phases():
    time = np.arange(0, 12 * PERIOD, PERIOD / 200)
    line = np.sin(2 * np.pi * FREQUENCY * time)
    kicks = np.array([5.25, 7.8, 9.05]) * PERIOD
    assert isf.kick_phases(time, line, kicks) == pytest.approx([0.25, 0.8, 0.05], abs=1e-3)
    assert isf.kick_phases(time, -line, kicks) == pytest.approx([0.75, 0.3, 0.55], abs=1e-3)


def test_node_capacitance():
    time = np.arange(0, 40 * PERIOD, PERIOD / 200)
    kicks = np.array([10.3, 20.7, 30.1]) * PERIOD
    voltage = 0.6 + 0.45 * np.sin(2 * np.pi * FREQUENCY * time)
    for kick, capacitance in zip(kicks, (0.5e-12, 0.4e-12, 0.6e-12)):
        begin = kick - isf.KICK_FLAT / 2 - isf.KICK_EDGE
        charge = np.clip((time - begin) / (isf.KICK_FLAT + 2 * isf.KICK_EDGE), 0, 1) * isf.KICK_CHARGE
        voltage = voltage + charge / capacitance
    assert isf.node_capacitance(time, voltage, kicks) == pytest.approx(0.5e-12, rel=0.03)
    assert isf.node_capacitance(time, voltage, kicks[::-1]) == pytest.approx(0.5e-12, rel=0.03)
    with pytest.raises(MeasurementError):
        isf.node_capacitance(time, voltage, kicks, charge=-isf.KICK_CHARGE)


def test_node_capacitance_against_control():
    time = np.arange(0, 40 * PERIOD, PERIOD / 200)
    control_time = np.arange(0, 41 * PERIOD, PERIOD / 170)
    kicks = np.array([10.3, 20.7, 30.1]) * PERIOD
    swing = lambda at: 0.6 + 0.45 * np.sin(2 * np.pi * FREQUENCY * at)
    voltage = swing(time)
    for kick, capacitance in zip(kicks, (2.0e-12, 1.6e-12, 2.4e-12)):
        begin = kick - isf.KICK_FLAT / 2 - isf.KICK_EDGE
        voltage = voltage + np.clip((time - begin) / (isf.KICK_FLAT + 2 * isf.KICK_EDGE), 0, 1) * isf.KICK_CHARGE / capacitance
    response = isf.kick_response(time, voltage, control_time, swing(control_time))
    assert isf.node_capacitance(time, response, kicks) == pytest.approx(2.0e-12, rel=0.03)
    assert isf.node_capacitance(time, response, kicks[::-1]) == pytest.approx(2.0e-12, rel=0.03)
    with pytest.raises(MeasurementError):
        isf.kick_response(time, voltage, control_time[:1000], swing(control_time[:1000]))
    with pytest.raises(MeasurementError):
        isf.kick_response(time, voltage, control_time, np.full(control_time.size, np.nan))


# ---------------------------------------------------------------- ISF and S_phi

def test_isf_of_sine():
    grid = np.arange(40) / 40
    rms, dc = isf.isf_figures(0.8 * np.sin(2 * np.pi * grid))
    assert rms == pytest.approx(0.8 / math.sqrt(2), rel=1e-9)
    assert dc == pytest.approx(0.0, abs=1e-12)


def test_isf_grid_from_shuffled_kicks():
    phases = (np.arange(20) + 0.3) / 20
    gamma = 0.05 * np.sin(2 * np.pi * phases) + 0.01 * np.cos(4 * np.pi * phases) + 0.002
    grid = np.arange(40) / 40
    expected = 0.05 * np.sin(2 * np.pi * grid) + 0.01 * np.cos(4 * np.pi * grid) + 0.002
    order = np.random.default_rng(3).permutation(20)
    assert isf.isf_grid(phases, gamma) == pytest.approx(expected, abs=1e-9)
    assert isf.isf_grid(phases[order], gamma[order]) == pytest.approx(expected, abs=1e-9)


def test_isf_grid_needs_cover():
    phases = np.linspace(0, 0.5, 20)
    with pytest.raises(MeasurementError):
        isf.isf_grid(phases, np.sin(2 * np.pi * phases))


def test_isf_samples():
    assert isf.isf_samples([1e-4, -2e-4], 1e-15, 200e-15) == pytest.approx([2 * np.pi * 0.02, -2 * np.pi * 0.04])
    with pytest.raises(MeasurementError):
        isf.isf_samples([1e-4, np.nan], 1e-15, 200e-15)


def test_phase_psd_of_sine_isf():
    grid = np.arange(40) / 40
    gamma = 0.8 * np.sin(2 * np.pi * grid)
    offsets = np.array([1e4, 1e6])
    white = np.full(40, 1e-22)
    flicker = np.full((40, 2), 1e-18)
    qmax = 200e-15
    expected = 16 * (0.32 * 1e-22) / (qmax ** 2 * (2 * np.pi * offsets) ** 2)
    assert isf.phase_psd(gamma, white, flicker, qmax, offsets, 16) == pytest.approx(expected, rel=1e-9)


def test_flicker_upconversion_by_dc_value():
    grid = np.arange(40) / 40
    gamma = 0.8 * np.sin(2 * np.pi * grid) + 0.1
    offsets = np.array([1e5])
    flicker = np.full((40, 1), 4e-18)
    qmax = 100e-15
    upconverted = 0.1 ** 2 * 4e-18 / (qmax ** 2 * (2 * np.pi * 1e5) ** 2)
    psd = isf.phase_psd(gamma, np.zeros(40), flicker, qmax, offsets)
    assert psd == pytest.approx([upconverted], rel=1e-9)


def test_cyclostationary_white_noise():
    grid = np.arange(40) / 40
    gamma = np.sin(2 * np.pi * grid)
    on = (np.sin(2 * np.pi * grid) > 0).astype(float) * 2e-22
    off = (np.sin(2 * np.pi * grid) < 0).astype(float) * 2e-22
    qmax, offsets = 1e-13, np.array([1e6])
    zeros = np.zeros((40, 1))
    full = isf.phase_psd(gamma, np.full(40, 1e-22), zeros, qmax, offsets)
    assert isf.phase_psd(gamma, on, zeros, qmax, offsets) == pytest.approx(full, rel=1e-9)
    assert isf.phase_psd(gamma, off, zeros, qmax, offsets) == pytest.approx(full, rel=1e-9)
    shifted = isf.phase_psd(np.cos(2 * np.pi * grid), on, zeros, qmax, offsets)
    assert shifted == pytest.approx(full, rel=1e-9)


def test_phase_psd_rejects_bad_input():
    grid = np.arange(40) / 40
    gamma = np.sin(2 * np.pi * grid)
    with pytest.raises(MeasurementError):
        isf.phase_psd(gamma, np.full(39, 1e-22), np.zeros((40, 1)), 1e-13, [1e6])
    with pytest.raises(MeasurementError):
        isf.phase_psd(gamma, np.full(40, np.nan), np.zeros((40, 1)), 1e-13, [1e6])
    with pytest.raises(MeasurementError):
        isf.phase_psd(gamma, np.full(40, 1e-22), np.zeros((40, 1)), 0.0, [1e6])


def test_split_noise():
    frequency = np.geomspace(1e3, 1e10, 71)
    density = np.array([1e-22 + 1e-16 / frequency, 3e-22 + 5e-16 / frequency])
    white, flicker = isf.split_noise(frequency, density, np.array([1e4, 1e6]), 3.6e9)
    assert white == pytest.approx([1e-22 + 1e-16 / 3.6e9, 3e-22 + 5e-16 / 3.6e9], rel=0.02)
    assert flicker[0] == pytest.approx([1e-20, 1e-22], rel=0.02)
    assert flicker[1] == pytest.approx([5e-20, 5e-22], rel=0.02)
    with pytest.raises(MeasurementError):
        isf.split_noise(frequency, density, np.array([1e2]), 3.6e9)
    with pytest.raises(MeasurementError):
        isf.split_noise(frequency, density[:, :-1], np.array([1e4]), 3.6e9)


def test_shifted_isf():
    grid = np.arange(40) / 40
    assert isf.shifted(np.sin(2 * np.pi * grid), 0.25) == pytest.approx(-np.cos(2 * np.pi * grid), abs=1e-12)
    across = np.sin(2 * np.pi * grid) - isf.shifted(np.sin(2 * np.pi * grid), 1 / 16)
    assert isf.isf_figures(across)[0] == pytest.approx(2 * math.sin(math.pi / 16) / math.sqrt(2), rel=1e-9)


# ---------------------------------------------------------------- netlist

NETLIST = """* cells
.subckt rtw_gm a b vbn vbp vdd vss
XM1 b gpa vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
XM2 b gna vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM3 a gpb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
XM4 a gnb vss vss sg13_lv_nmos w=8u l=0.13u
+ ng=4 m=1
XC1 a gna cap_cmim w=8e-6 l=8e-6 m=1
.ends rtw_gm
.subckt rtw_seg a1 b1 a2 b2
L1 a1 na 0.87n m=1
L2 b1 nb 0.87n m=1
K1 L1 L2 0.5
R1 na a2 0.9 m=1
.ends rtw_seg
"""
LEVEL = """xgm0  a0 b0 vbn vbp vdd vss rtw_gm
xgm1  a1 b1 vbn vbp vdd vss rtw_gm
xgm2  a2 b2 vbn vbp vdd vss rtw_gm
"""


def test_line_devices():
    devices = isf.line_devices(NETLIST, LEVEL, "rtw_gm", ("nmos", "pmos"))
    assert [device[0][0] for device in devices] == ["XM4", "XM3"]
    assert [device[1] for device in devices] == [6, 6]
    assert devices[0][2] == ["v(xosc.a0)", "v(xosc.xgm0.gnb)", "0", "0"]
    assert devices[1][2] == ["v(xosc.a0)", "v(xosc.xgm0.gpb)", "vdd", "vdd"]
    assert devices[0][0][5:] == ["sg13_lv_nmos", "w=8u", "l=0.13u", "ng=4", "m=1"]


def test_line_devices_missing():
    with pytest.raises(MeasurementError):
        isf.line_devices(NETLIST, LEVEL, "rtw_dir", ("nmos",))
    with pytest.raises(MeasurementError):
        isf.line_devices(NETLIST.replace("XM2 b", "XM2 c"), LEVEL, "rtw_gm", ("nmos",))
    with pytest.raises(MeasurementError):
        isf.line_devices(NETLIST, LEVEL.replace("a0 b0", "a9 b9"), "rtw_gm", ("nmos",))


def test_line_resistance_and_numbers():
    assert isf.line_resistance(NETLIST) == pytest.approx((0.9, 0.87e-9, 0.5))
    assert isf.spice_number("47.5f") == pytest.approx(47.5e-15)
    assert isf.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(MeasurementError):
        isf.line_resistance(NETLIST.replace("R1 na a2 0.9", "R9 na a2 0.9"))
    with pytest.raises(MeasurementError):
        isf.spice_number("abc")
    assert isf.header_temperature("* slow\n.temp 125\n") == 125
    with pytest.raises(MeasurementError):
        isf.header_temperature("* no temperature\n")


def test_noise_deck(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    device = isf.line_devices(NETLIST, LEVEL, "rtw_gm", ("nmos",))[0]
    deck = isf.noise_deck("gm", device, [(0.6, 0.7, None, None), (0.3, 0.5, None, None)], 1.14, 1e3, 1e10)
    assert ".options klu=0" in deck
    assert "x1 n1_0 n1_1 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1" in deck
    assert "v1_0 h1_0 0 dc 0.300000 ac 1" in deck and "v1_1 n1_1 0 dc 0.500000 ac 0" in deck
    assert "wrdata 'gm_0.dat' noise1.onoise_spectrum" in deck and "wrdata 'gm_1.dat' noise3.onoise_spectrum" in deck


def test_device_noise_tables(tmp_path, monkeypatch):
    device = isf.line_devices(NETLIST, LEVEL, "rtw_gm", ("nmos",))[0]
    frequency = np.geomspace(1e3, 1e10, 8)

    def run(deck, folder, name, columns):
        for copy in range(2):
            rows = "\n".join(" ".join(f"{value:.6e}" for value in [point, *([1e-11] * columns)]) for point in frequency)
            names = " ".join(["frequency"] + [f"noise{index}.onoise_spectrum" for index in range(columns)])
            (tmp_path / f"{name}_{copy}.dat").write_text(f"{names}\n{rows}\n")
        return ""

    monkeypatch.setattr(isf, "noise_deck", lambda *arguments: "")
    monkeypatch.setattr(isf.ngspice, "run", lambda deck, folder, name: run(deck, folder, name, 1))
    found, density = isf.device_noise(device, [(0.6, 0.7, None, None)] * 2, 1.14, tmp_path, "gm", 1e3, 1e10)
    assert found == pytest.approx(frequency) and density == pytest.approx(np.full((2, 8), 1e-22))
    monkeypatch.setattr(isf.ngspice, "run", lambda deck, folder, name: run(deck, folder, name, 2))
    with pytest.raises(isf.SimulationError):
        isf.device_noise(device, [(0.6, 0.7, None, None)] * 2, 1.14, tmp_path, "gm", 1e3, 1e10)


def test_phase_noise_rejects_offsets(tmp_path):
    for offsets in ([0.0, 1e6], [np.nan, 1e6], []):
        with pytest.raises(MeasurementError):
            isf.phase_noise(1.14, 4, 0.6, tmp_path, offsets)


def test_bias_samples_start_at_the_rising_crossing():
    time = np.arange(0, 6 * PERIOD, PERIOD / 200)
    line = np.sin(2 * np.pi * FREQUENCY * time)
    table = {"time": time, "v(xosc.a0)": 0.6 + 0.4 * line, "v(gate)": 0.6 - 0.3 * np.cos(2 * np.pi * FREQUENCY * time)}
    values = isf.samples(time, table, line, ["v(xosc.a0)", "v(gate)"], 4.5 * PERIOD, points=8)
    grid = np.arange(8) / 8
    assert values["v(xosc.a0)"] == pytest.approx(0.6 + 0.4 * np.sin(2 * np.pi * grid), abs=1e-4)
    assert values["v(gate)"] == pytest.approx(0.6 - 0.3 * np.cos(2 * np.pi * grid), abs=1e-4)
    with pytest.raises(MeasurementError):
        isf.samples(time, table, line, ["v(xosc.a0)"], 0.5 * PERIOD)
