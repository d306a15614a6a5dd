# ============================================================================
# test_varactor.py  varactor branch figures
# ============================================================================
import importlib.util
import math
from pathlib import Path

import pytest

from pllsim.measure import MeasurementError

ROOT  = Path(__file__).resolve().parent.parent
OMEGA = 2 * math.pi * 3.6e9

NETLIST = """.subckt rtw_seg a1 b1 a2 b2 vss
.ends
.subckt rtw_var a b vctrl vbias vss
XM1 vctrl ga vctrl vss sg13_lv_nmos w=4u l=0.3u ng=2 m=10 rfmode=1
XM2 vctrl gb vctrl vss sg13_lv_nmos w=4u l=0.3u ng=2 m=10 rfmode=1
.ends
.subckt rtw_vbias vbias vbn vbp vdd vss
XM9 vbias vbias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
"""


def bench():
    spec = importlib.util.spec_from_file_location("varactor_bench", ROOT / "benches" / "varactor.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_rfmode_check_passes_the_split_varactor():
    bench().check_rfmode(NETLIST)


def test_rfmode_check_refuses_the_quasi_static_model():
    with pytest.raises(MeasurementError):
        bench().check_rfmode(NETLIST.replace("m=10 rfmode=1\nXM2", "m=10 rfmode=0\nXM2"))
    with pytest.raises(MeasurementError):
        bench().check_rfmode(NETLIST.replace(" rfmode=1", ""))
    with pytest.raises(MeasurementError):
        bench().check_rfmode(".subckt rtw_seg a b\n.ends\n")


def test_branch_reads_capacitance_and_loss():
    log = f"branch_re = {0.5 * 40e-6:.6e}\nbranch_im = {0.5 * OMEGA * 100e-15:.6e}\n"
    capacitance, conductance = bench().branch(log, "branch")
    assert capacitance == pytest.approx(100e-15, rel=1e-5)
    assert conductance == pytest.approx(40e-6, rel=1e-5)
    with pytest.raises(MeasurementError):
        bench().branch(log, "other")


def test_quality_known_answer():
    # 100 fF at 3.6 GHz is 2.262 mS of susceptance
    assert bench().quality(100e-15, 150.8e-6) == pytest.approx(15.0, rel=1e-3)
    assert bench().quality(100e-15, 301.6e-6) == pytest.approx(7.5, rel=1e-3)


@pytest.mark.parametrize("capacitance, conductance", [(-1e-13, 1e-4), (1e-13, -1e-4), (1e-13, 0.0),
                                                      (float("nan"), 1e-4)])
def test_quality_garbled(capacitance, conductance):
    with pytest.raises(MeasurementError):
        bench().quality(capacitance, conductance)


LEVEL = """.subckt rtw_osc vctrl a0 b0 vdd vss
xvar0 a0 b0 vctrl vbias vss rtw_var
xvar1 a1 b1 vctrl vbias vss rtw_var
xvarh0 a0 b0 vctrl vhigh vss rtw_var
xvarh1 a1 b1 vctrl vhigh vss rtw_var
.ends
"""


def test_sections_follow_the_oscillator():
    assert bench().sections(LEVEL) == ["vbias", "vhigh"]
    assert bench().sections(LEVEL.replace("xvarh0 a0 b0", "xvarh0 a3 b3")) == ["vbias"]


def test_sections_refuse_an_unknown_bias():
    with pytest.raises(MeasurementError):
        bench().sections(LEVEL.replace("xvarh0 a0 b0 vctrl vhigh", "xvarh0 a0 b0 vctrl vmid"))
    with pytest.raises(MeasurementError):
        bench().sections(".subckt rtw_osc a0 b0\n.ends\n")
