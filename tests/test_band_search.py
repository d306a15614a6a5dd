# ============================================================================
# test_band_search.py  Icarus restart and time-out cases of pll_ctrl
# ============================================================================
import subprocess
from pathlib import Path

import pytest

from pllsim import logicloop

ROOT   = Path(__file__).resolve().parent.parent
RTL    = ROOT / "rtl"
BENCH  = ROOT / "tests" / "cases" / "band_search_tb.sv"
TABLE  = ROOT / "tests" / "cases" / "band_table_tt.csv"
ORDER  = ("clock_gate", "mash11", "freq_count", "band_search", "lock_detect", "sequencer", "regs", "pll_ctrl")
WORD   = 1 << logicloop.FRACTION_BITS
NEAR   = round(29.44 * WORD)
FAR    = round(float(logicloop.BandTable.from_csv(TABLE).at(7, logicloop.V0)) / logicloop.FREF * WORD)


def compile_bench(folder, changes=None):
    """The testbench image, with (file, old text, new text) edits made to copies of the RTL."""
    sources = []
    for name in ORDER:
        path = RTL / f"{name}.sv"
        for file, old, new in changes or []:
            if file == name:
                text = path.read_text()
                assert text.count(old) == 1, (name, old)
                path = folder / f"{name}.sv"
                path.write_text(text.replace(old, new))
        sources.append(str(path))
    image = folder / "band_search_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), *sources], check=True)
    return image


def simulate(image, kind, *arguments):
    done = subprocess.run(["vvp", "-n", str(image), f"+table={TABLE}", *arguments], capture_output=True, text=True,
                          check=True, timeout=120)
    return logicloop.status_fields(done.stdout.splitlines(), kind)


def restart(image, first, again_ns):
    return simulate(image, "restart", f"+first={first}", f"+last={NEAR}", f"+again_ns={again_ns}")


def unlocked(image, *arguments):
    return simulate(image, "unlocked", f"+first={NEAR}", "+unlocked", *arguments)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("band_search"))


# ---------------------------------------------------------------- restart
@pytest.mark.parametrize("first", [NEAR, FAR])
@pytest.mark.parametrize("again_ns", [1000, 5000, 9300])
def test_restart_ends_as_a_single_start(image, first, again_ns):
    fields = restart(image, first, again_ns)
    assert fields["single_band"] == 5
    assert logicloop.restart_problems(fields) == []


def test_counter_without_abort_is_caught(tmp_path):
    # The window of the aborted search stays open and answers the new one.
    broken = compile_bench(tmp_path, [("freq_count", "            if (abort) begin", "            if (1'b0) begin")])
    assert logicloop.restart_problems(restart(broken, NEAR, 5000))


# ---------------------------------------------------------------- no lock
def test_forced_band_that_cannot_reach_fails_calibration(image):
    fields = unlocked(image, "+override=12")
    assert fields["band"] == 12
    assert logicloop.unlocked_problems(fields, 2048, forced=True) == []


def test_searched_band_without_lock_fails_calibration(image):
    assert logicloop.unlocked_problems(unlocked(image, "+offset_ppm=20000"), 2048, forced=False) == []


def test_sequencer_without_time_out_is_caught(tmp_path):
    broken = compile_bench(tmp_path, [("sequencer", "if (lock_wait == 11'd0) state     <= FAIL;",
                                       "if (lock_wait == 11'd0) state     <= RUN;")])
    assert "cal_fail is not set" in logicloop.unlocked_problems(unlocked(broken, "+override=12"), 2048, forced=True)
