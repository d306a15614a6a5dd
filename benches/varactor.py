# ============================================================================
# varactor.py  varactor branch: capacitance and Q at 3.6 GHz
# ============================================================================
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import isf, measure, ngspice, oscillator, report  # noqa: E402
from pllsim.report import cpu_minutes, say  # noqa: E402

FREQUENCY = 3.6e9
COUNT     = 5
DEVICE    = re.compile(r"^x\S*\s.*\bsg13_lv_nmos\b.*$", re.M | re.I)

# Cells that set each gate bias net that a varactor section of the oscillator can take
BIASES = {"vbias": "xbias vbias vbn vbp vdd 0 rtw_vbias",
          "vhigh": "xplate 0 0 0 0 plate3 plate2 plate1 plate0 vhigh vdd 0 rtw_plate"}


def check_rfmode(netlist):
    """Every MOS device of rtw_var must carry rfmode=1. The quasi-static model
    (rfmode=0) leaves out the kit's gate resistance and so overstates Q."""
    found = re.search(r"^\.subckt rtw_var\s.*?^\.ends\b", netlist, re.M | re.S | re.I)
    if not found:
        raise measure.MeasurementError("the netlist holds no rtw_var")
    devices = DEVICE.findall(found.group(0))
    if not devices:
        raise measure.MeasurementError("rtw_var holds no sg13_lv_nmos device")
    for device in devices:
        if not re.search(r"\brfmode=1\b", device, re.I):
            raise measure.MeasurementError(f"rtw_var device without rfmode=1: {device.strip()}")


def sections(level):
    """Gate bias nets of the varactor sections on line node 0 of the oscillator level."""
    nets = [nodes[3] for _, nodes in isf.instances(level, "rtw_var") if nodes[:2] == ["a0", "b0"]]
    if not nets:
        raise measure.MeasurementError("the oscillator holds no rtw_var on node 0")
    unknown = sorted(set(nets) - set(BIASES))
    if unknown:
        raise measure.MeasurementError(f"no bias cell is known for the varactor gate nets {', '.join(unknown)}")
    return nets


def branch(log, name):
    """Capacitance (F) and conductance (S) of one branch from its printed admittance."""
    values = ngspice.values(log)
    try:
        current = complex(values[f"{name}_re"], values[f"{name}_im"])
    except KeyError as error:
        raise measure.MeasurementError(f"{name} was not printed") from error
    admittance = current / 0.5
    return admittance.imag / (2 * np.pi * FREQUENCY), admittance.real


def quality(capacitance, conductance):
    """Q of a branch whose admittance is conductance + j omega capacitance."""
    if not (np.isfinite(capacitance) and np.isfinite(conductance) and capacitance > 0 and conductance > 0):
        raise measure.MeasurementError(f"{capacitance} F and {conductance} S are not a lossy capacitance")
    return 2 * np.pi * FREQUENCY * capacitance / conductance


def deck(vdd, vctrl, nets):
    """AC run of one line node's varactor sections, in parallel between qa and qb."""
    circuit = [f"vdd vdd 0 {vdd}",
               f"vctl vctrl 0 {vctrl}",
               *[BIASES[net] for net in sorted(set(nets))],
               f"vqa qa 0 dc {vdd / 2} ac 0.5",
               f"vqb qb 0 dc {vdd / 2} ac -0.5",
               *[f"xvar{index} qa qb vctrl {net} 0 rtw_var" for index, net in enumerate(nets)]]
    commands = [f"ac lin 1 {FREQUENCY:.4g} {FREQUENCY:.4g}",
                "let yq = -i(vqa)",
                "let branch_re = real(yq)", "let branch_im = imag(yq)",
                "print branch_re branch_im"]
    return ngspice.deck("varactor sections of one line node at 3.6 GHz", circuit, commands)


def main():
    vdd = ngspice.vdd()
    folder = ngspice.work_folder()
    check_rfmode(ngspice.netlist().read_text())
    nets = sections(oscillator.SPICE.read_text())

    qualities = []
    for index, vctrl in enumerate(oscillator.levels(vdd, COUNT)):
        log = ngspice.run(deck(vdd, vctrl, nets), folder, f"branch{index}")
        capacitance, conductance = branch(log, "branch")
        qualities.append(quality(capacitance, conductance))
        say(f"c_{vctrl * 1000:.0f}mv_ff", capacitance * 1e15, 4)
        say(f"q_{vctrl * 1000:.0f}mv", qualities[-1], 4)

    say("q_min", min(qualities), 4)
    say("cpu_min", cpu_minutes(), 4)


if __name__ == "__main__":
    report.run(main, "varactor")
