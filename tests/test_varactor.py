# ============================================================================
# test_varactor.py  varactor branch comparison
# ============================================================================
import importlib.util
import math
from pathlib import Path

import pytest

from pllsim.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """.subckt rtw_seg a1 b1 a2 b2
.ends
.subckt rtw_var a b vctrl vbias vss
XM1 vctrl ga vctrl vss sg13_lv_nmos w=40u l=0.3u ng=20 m=1 rfmode=0
XM2 vctrl gb vctrl vss sg13_lv_nmos w=40u l=0.3u ng=20 m=1 rfmode=0
.ends
.subckt rtw_vbias vbias vbn vbp vdd vss
.ends
"""


def bench():
    spec = importlib.util.spec_from_file_location("varactor_bench", ROOT / "benches" / "varactor.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_nqs_copy_renames_and_switches_the_model():
    text = bench().nqs_copy(NETLIST)
    assert text.startswith(".subckt rtw_var_nqs a b vctrl vbias vss")
    assert text.count("rfmode=1") == 2 and "rfmode=0" not in text
    assert "rtw_vbias" not in text and text.rstrip().endswith(".ends")


def test_nqs_copy_needs_the_quasi_static_cell():
    with pytest.raises(MeasurementError):
        bench().nqs_copy(NETLIST.replace("rfmode=0", "rfmode=1"))
    with pytest.raises(MeasurementError):
        bench().nqs_copy(".subckt rtw_seg a b\n.ends\n")


def test_branch_reads_capacitance_and_loss():
    omega = 2 * math.pi * 3.6e9
    log = f"qs_re = {0.5 * 40e-6:.6e}\nqs_im = {0.5 * omega * 100e-15:.6e}\n"
    capacitance, conductance = bench().branch(log, "qs")
    assert capacitance == pytest.approx(100e-15, rel=1e-5)
    assert conductance == pytest.approx(40e-6, rel=1e-5)
    with pytest.raises(MeasurementError):
        bench().branch(log, "nqs")
