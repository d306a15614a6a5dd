# ============================================================================
# varactor.py  varactor branch: quasi-static model against rfmode=1
# ============================================================================
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import measure, ngspice, oscillator  # noqa: E402

FREQUENCY = 3.6e9
COUNT     = 5


def nqs_copy(netlist):
    """The netlist's rtw_var, renamed rtw_var_nqs and switched to rfmode=1."""
    found = re.search(r"^\.subckt rtw_var\s.*?^\.ends\b.*?$", netlist, re.M | re.S | re.I)
    if not found or "rfmode=0" not in found.group(0):
        raise measure.MeasurementError("the netlist holds no rtw_var with rfmode=0")
    text = found.group(0).replace("rfmode=0", "rfmode=1")
    return re.sub(r"^\.subckt rtw_var\b", ".subckt rtw_var_nqs", text, count=1, flags=re.M | re.I)


def branch(log, name):
    """Capacitance (F) and conductance (S) of one branch from its printed admittance."""
    values = ngspice.values(log)
    try:
        current = complex(values[f"{name}_re"], values[f"{name}_im"])
    except KeyError as error:
        raise measure.MeasurementError(f"{name} was not printed") from error
    admittance = current / 0.5
    return admittance.imag / (2 * np.pi * FREQUENCY), admittance.real


def deck(vdd, vctrl):
    circuit = [nqs_copy(ngspice.netlist().read_text()),
               f"vdd vdd 0 {vdd}",
               f"vctl vctrl 0 {vctrl}",
               "xbias vbias vbn vbp vdd 0 rtw_vbias",
               f"vqa qa 0 dc {vdd / 2} ac 0.5",
               f"vqb qb 0 dc {vdd / 2} ac -0.5",
               "xqs qa qb vctrl vbias 0 rtw_var",
               f"vna na 0 dc {vdd / 2} ac 0.5",
               f"vnb nb 0 dc {vdd / 2} ac -0.5",
               "xnqs na nb vctrl vbias 0 rtw_var_nqs"]
    commands = [f"ac lin 1 {FREQUENCY:.4g} {FREQUENCY:.4g}",
                "let yq = -i(vqa)", "let yn = -i(vna)",
                "let qs_re = real(yq)", "let qs_im = imag(yq)",
                "let nqs_re = real(yn)", "let nqs_im = imag(yn)",
                "print qs_re qs_im nqs_re nqs_im"]
    return ngspice.deck("varactor branch at 3.6 GHz", circuit, commands)


def main():
    vdd = ngspice.vdd()
    folder = ngspice.work_folder()
    errors, ratios = [], []
    for index, vctrl in enumerate(oscillator.levels(vdd, COUNT)):
        log = ngspice.run(deck(vdd, vctrl), folder, f"branch{index}")
        quasi = branch(log, "qs")
        nqs = branch(log, "nqs")
        if not (quasi[0] > 0 and nqs[0] > 0 and quasi[1] > 0 and nqs[1] > 0):
            raise measure.MeasurementError(f"branch admittance at {vctrl:.3f} V is not a lossy capacitance")
        errors.append(100 * (nqs[0] - quasi[0]) / nqs[0])
        ratios.append(nqs[1] / quasi[1])
        print(f"c_qs_{vctrl * 1000:.0f}mv_ff = {quasi[0] * 1e15:.2f}")
        print(f"c_nqs_{vctrl * 1000:.0f}mv_ff = {nqs[0] * 1e15:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"c_err_pct = {max(errors, key=abs):.2f}")
    print(f"loss_ratio = {max(ratios):.2f}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"varactor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
