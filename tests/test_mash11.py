# ============================================================================
# test_mash11.py  Icarus tests of the MASH 1-1 modulator
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pllsim.model import mash_words

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "mash11.sv"
WRAPPER = ROOT / "model" / "mash11_cosim.sv"
WORD = ROOT / "model" / "mash11_word.sv"
BENCH = ROOT / "tests" / "cases" / "mash11_tb.sv"
WRAPPER_BENCH = ROOT / "tests" / "cases" / "mash11_cosim_tb.sv"
FRACTION = 1 << 20


def compile_bench(folder, rtl=RTL):
    image = folder / "mash11_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), str(rtl)], check=True)
    return image


def simulate(image, ratio=None, n_int=28, n_frac=0, dither=0, cycles=1000):
    if ratio is not None:
        n_int = int(ratio)
        n_frac = round((ratio - n_int) * FRACTION)
    done = subprocess.run(["vvp", "-n", str(image), f"+n_int={n_int}", f"+n_frac={n_frac}", f"+dither={dither}",
                           f"+cycles={cycles}"], capture_output=True, text=True, check=True)
    words = [int(word) for word in re.findall(r"^P (\d+)$", done.stdout, re.M)]
    summary = re.search(r"^DONE late=(\d+) unknown=(\d+)$", done.stdout, re.M)
    reset = re.search(r"^RESET (\S+)$", done.stdout, re.M)
    assert summary and reset and len(words) == cycles, done.stdout[-500:]
    return {"words": words, "n_int": n_int, "n_frac": n_frac, "late": int(summary[1]), "unknown": int(summary[2]),
            "reset": reset[1]}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("mash11"))


# ---------------------------------------------------------------- sequences
def test_known_sequence_at_28_5(image):
    run = simulate(image, ratio=28.5, cycles=12)
    assert run["words"] == [12, 12, 12, 13, 13, 12, 12, 13, 13, 12, 12, 13]


@pytest.mark.parametrize("ratio, dither", [(28.16, 1), (28.8, 0), (28.8, 1), (29.44, 1), (29.0123, 1)])
def test_matches_reference_model(image, ratio, dither):
    run = simulate(image, ratio=ratio, dither=dither, cycles=5000)
    assert run["words"] == mash_words(run["n_int"], run["n_frac"], dither, 5000)


def test_integer_ratio_gives_a_constant_word(image):
    # The dither is held off at a zero fraction, and only there.
    assert simulate(image, ratio=29.0, dither=1, cycles=5000)["words"] == [13] * 5000
    assert simulate(image, n_int=29, n_frac=1, dither=1, cycles=5000)["words"] != [13] * 5000
    assert mash_words(29, 0, 1, 5000) == [13] * 5000


def test_dither_held_on_at_an_integer_ratio_is_caught(tmp_path):
    text = RTL.read_text()
    wrong = tmp_path / "mash11.sv"
    wrong.write_text(text.replace("assign dither = dither_en && n_frac != '0;", "assign dither = dither_en;"))
    assert wrong.read_text() != text
    words = simulate(compile_bench(tmp_path, wrong), ratio=29.0, dither=1, cycles=5000)["words"]
    assert set(words) > {13}


# ---------------------------------------------------------------- mean and range
@pytest.mark.parametrize("dither", [0, 1])
@pytest.mark.parametrize("ratio", [28.16, 28.8, 29.0, 29.3, 29.44])
def test_mean_ratio(image, ratio, dither):
    cycles = 100000
    run = simulate(image, ratio=ratio, dither=dither, cycles=cycles)
    mean = 16 + np.mean(run["words"])
    target = run["n_int"] + run["n_frac"] / FRACTION
    # The first two words after reset carry no fraction, each accumulator ends
    # holding less than one carry, and the dither adds 0 to 1 LSB on average.
    assert target - 4 / cycles < mean < target + dither / FRACTION + 4 / cycles


def test_words_stay_in_range(image):
    for ratio in np.linspace(28.16, 29.44, 17):
        words = simulate(image, ratio=ratio, dither=1, cycles=4000)["words"]
        assert 11 <= min(words) and max(words) <= 15, ratio


def test_full_range_is_used(image):
    assert set(simulate(image, ratio=28.16, dither=1, cycles=4000)["words"]) == {11, 12, 13, 14}
    assert set(simulate(image, ratio=29.44, dither=1, cycles=4000)["words"]) == {12, 13, 14, 15}


# ---------------------------------------------------------------- timing and reset
def test_word_changes_on_falling_edges_only(image):
    for ratio in (28.16, 28.8, 29.44):
        assert simulate(image, ratio=ratio, dither=1, cycles=2000)["late"] == 0


def test_rising_edge_update_is_caught(tmp_path):
    # The bench must flag a word register moved to the rising edge.
    text = RTL.read_text()
    assert text.count("always_ff @(negedge clk or negedge rst_n)") == 1
    wrong = tmp_path / "mash11.sv"
    wrong.write_text(text.replace("always_ff @(negedge clk or negedge rst_n)", "always_ff @(posedge clk or negedge rst_n)"))
    assert simulate(compile_bench(tmp_path, wrong), ratio=28.8, cycles=200)["late"] > 0


def test_reset_leaves_no_unknown(image):
    run = simulate(image, ratio=29.44, dither=1, cycles=500)
    assert run["reset"] == "0"
    assert run["unknown"] == 0


def test_reset_without_async_clear_is_caught(tmp_path):
    text = RTL.read_text()
    wrong = tmp_path / "mash11.sv"
    wrong.write_text(text.replace("if (!rst_n) p <= 4'd0;", "if (1'b0) p <= 4'd0;"))
    assert wrong.read_text() != text
    run = simulate(compile_bench(tmp_path, wrong), ratio=28.8, cycles=10)
    assert run["reset"] != "0"


# ---------------------------------------------------------------- d_cosim wrapper
@pytest.mark.parametrize("n_int, n_frac, dither", [(28, 838861, 1), (29, 461373, 1), (28, 524288, 0)])
def test_wrapper_counts_the_words(tmp_path, n_int, n_frac, dither):
    image = tmp_path / "mash11_cosim_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(WRAPPER_BENCH), str(WRAPPER), str(WORD), str(RTL)], check=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+n_int={n_int}", f"+n_frac={n_frac}", f"+dither={dither}",
                           "+cycles=600"], capture_output=True, text=True, check=True)
    assert re.search(r"^RESET 0 0$", done.stdout, re.M), done.stdout[:200]
    pairs = [(int(edge), int(count)) for edge, count in re.findall(r"^E (\d+) C (\d+)$", done.stdout, re.M)]
    assert len(pairs) == 600
    words = mash_words(n_int, n_frac, dither, 600)
    assert [count for _, count in pairs] == words
    assert [edge for edge, _ in pairs] == list(np.cumsum(np.array(words) + 16) % 128)


def test_simulator_is_installed():
    assert shutil.which("iverilog") and shutil.which("vvp")
