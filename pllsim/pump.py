# ============================================================================
# pump.py  pump currents and preset taps from the transistor leaves
# ============================================================================
import os
from pathlib import Path

import numpy as np

from . import ngspice
from .ngspice import SimulationError

STEP = 0.01
MARGIN = 0.3
TAPS = {"low": (0, 0), "mid": (0, 1), "high": (1, 0)}
STATES = {"up": (1, 0), "down": (0, 1), "off": (0, 0)}


def _deck(title, circuit, commands):
    """A deck on the corner's header and leaf netlist. Raises before any file is written if either is missing."""
    return ngspice.deck(title, circuit, commands)


def _supply():
    if "SIGNOFF_VDD" not in os.environ:
        raise SimulationError("SIGNOFF_VDD is not set: run the bench through signoff")
    return ngspice.vdd()


# ---------------------------------------------------------------- currents

def split(up, down, off):
    """Source, sink and bleed currents (A, positive) from the current into out in each switch state."""
    vctrl = off["v-sweep"]
    for table in (up, down):
        if table["v-sweep"].shape != vctrl.shape or not np.allclose(table["v-sweep"], vctrl):
            raise SimulationError("pump sweeps do not share one VCTRL axis")
    currents = {"vctrl": vctrl,
                "up": up["pumped"] - off["pumped"],
                "down": off["pumped"] - down["pumped"],
                "bleed": -off["pumped"]}
    for name in ("up", "down", "bleed"):
        if not np.all(currents[name] > 0):
            raise SimulationError(f"pump {name} current is not positive over the window")
    return currents


def mismatch(currents):
    """Signed up/down mismatch of largest size over the window, as a share of their mean."""
    share = (currents["up"] - currents["down"]) / (0.5 * (currents["up"] + currents["down"]))
    return float(share[np.argmax(np.abs(share))])


def currents(code, folder=None):
    """DC pump currents against VCTRL over the window at a pump code (0 to 7)."""
    if not 0 <= code <= 7:
        raise ValueError(f"pump code {code} is not 0 to 7")
    vdd = _supply()
    bits = [vdd * ((code >> bit) & 1) for bit in (2, 1, 0)]
    circuit = [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Ven en 0 {vdd}", "Vup up 0 0", "Vdn dn 0 0",
               f"Vc2 code2 0 {bits[0]}", f"Vc1 code1 0 {bits[1]}", f"Vc0 code0 0 {bits[2]}",
               f"Vout out 0 {vdd / 2}",
               "xbias en ibias vdd vss cp_bias",
               "xcp up dn en out ibias code2 code1 code0 vdd vss cp"]
    commands = ["set wr_singlescale", "set wr_vecnames"]
    for state, (up, down) in STATES.items():
        commands += [f"alter vup dc={up * vdd}", f"alter vdn dc={down * vdd}",
                     f"dc vout {MARGIN} {vdd - MARGIN:.4f} {STEP}",
                     "let pumped = i(vout)", f"wrdata {ngspice.command_path(f'pump_{state}.txt')} pumped"]
    deck = _deck(f"pump currents at code {code}", circuit, commands)

    folder = Path(folder) if folder else ngspice.work_folder("pump")
    for state in STATES:
        (folder / f"pump_{state}.txt").unlink(missing_ok=True)
    ngspice.run(deck, folder, f"pump_code{code}")
    return split(*(ngspice.read_table(folder / f"pump_{state}.txt") for state in STATES))


# ---------------------------------------------------------------- preset

def preset(folder=None):
    """VCTRL at each preset tap, with the PFD held and the pump off."""
    vdd = _supply()
    circuit = [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vh hold 0 {vdd}", "Vr ref 0 0", "Vf fb 0 0", "Ven en 0 0",
               f"Vp preset 0 {vdd}", "Vs1 sel1 0 0", "Vs0 sel0 0 0",
               "xpfd ref fb hold up dn miss vdd vss pfd",
               "xbias vdd ibias vdd vss cp_bias",
               "xcp up dn en out ibias vss vdd vdd vdd vss cp",
               "xlpf out vctrl preset sel1 sel0 vdd vss lpf"]
    commands = []
    for tap, (sel1, sel0) in TAPS.items():
        commands += [f"alter vs1 dc={sel1 * vdd}", f"alter vs0 dc={sel0 * vdd}", "op",
                     f"let preset_{tap} = v(vctrl)", f"print preset_{tap}"]
    deck = _deck("preset taps", circuit, commands)

    folder = Path(folder) if folder else ngspice.work_folder("pump")
    found = ngspice.values(ngspice.run(deck, folder, "pump_preset"))
    missing = [tap for tap in TAPS if f"preset_{tap}" not in found]
    if missing:
        raise SimulationError(f"preset taps not printed: {', '.join(missing)}")
    taps = {tap: found[f"preset_{tap}"] for tap in TAPS}
    if not taps["low"] < taps["mid"] < taps["high"]:
        raise SimulationError(f"preset taps out of order: {taps}")
    return taps
