# ============================================================================
# test_ngspice.py  tests of the deck runner's own checks
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pllsim import ngspice

ROOT = Path(__file__).resolve().parent.parent


def test_missing_link_raises_before_a_run(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* never run\n.end\n", tmp_path / "Run", "deck", links=[tmp_path / "absent.vvp"])
    assert not (tmp_path / "Run" / "deck.sp").exists()


def test_link_keeps_its_name_in_a_folder_with_capitals(tmp_path):
    image = tmp_path / "Images" / "mash11_word.vvp"
    image.parent.mkdir()
    image.write_text("image")
    log = ngspice.run("* link check\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", tmp_path / "Run", "deck", links=[image])
    link = tmp_path / "Run" / "mash11_word.vvp"
    assert link.is_symlink() and link.read_text() == "image"
    assert "error" not in log.lower()


# ---------------------------------------------------------------- kit path
@pytest.mark.parametrize("root", [None, "", "nokit"])
def test_import_fails_without_the_kit(tmp_path, root):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if root is not None:
        environment["PDK_ROOT"] = str(tmp_path / root) if root else ""
    done = subprocess.run([sys.executable, "-c", "import pllsim.ngspice"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "PDK_ROOT" in done.stderr


# ---------------------------------------------------------------- log patterns
def _deck(*lines):
    return "\n".join(["* log pattern check", *lines, ".end", ""])


@pytest.mark.parametrize("lines, word", [
    ((".include nothing_here.sp", "v1 a 0 1", "r1 a 0 1k", ".op"), "include"),
    (("v1 a 0 1", "r1 a 0 1k", "q1 a b 0 nosuchmodel", ".op"), "modelname"),
    (("v1 a 0 sin(0 1 1meg)", "r1 a 0 1k", ".tran 10n 2u", ".meas tran crossing when v(a)=5 rise=1"), "crossing"),
])
def test_run_raises_on_an_ngspice_error(tmp_path, lines, word):
    with pytest.raises(ngspice.SimulationError, match=word):
        ngspice.run(_deck(*lines), tmp_path, "deck")
    assert (tmp_path / "deck.log").is_file()


def test_run_returns_a_clean_log(tmp_path):
    log = ngspice.run(_deck("v1 a 0 1", "r1 a 0 1k", ".tran 10n 1u",
                            ".meas tran level find v(a) at=0.5u"), tmp_path, "deck")
    assert ngspice.values(log)["level"] == pytest.approx(1.0)


@pytest.mark.parametrize("log", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"x1.n3\"\n",
    "Error on line 12 or its substitute:\n  m1 d g s b nmos\n",
    "Error: measure  tx  when(WHEN) : out of interval\n .meas tran tx when v(a)=5 rise=1 failed!\n",
    "Error: Could not find include file /tmp/absent.sp\n",
    "    Simulation interrupted due to error!\n",
])
def test_check_raises_on_each_pattern(log):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check("Circuit: * deck\n" + log, 0, "deck", "deck.log")


def test_check_raises_on_a_non_zero_exit_alone():
    with pytest.raises(ngspice.SimulationError, match="exit code 1"):
        ngspice.check("Circuit: * deck\n", 1, "deck", "deck.log")


def test_check_passes_a_clean_log():
    ngspice.check("Circuit: * deck\nNo. of Data Rows : 1008\nlevel = 1.0\n", 0, "deck", "deck.log")


# ---------------------------------------------------------------- paths with spaces
BEHAVIOURAL = ROOT / "model" / "behavioural.sp"
FILTER_OSDI = ROOT / "build" / "osdi" / "lpf.osdi"


@pytest.fixture
def spaced(tmp_path, monkeypatch):
    """A clone-like folder whose name holds spaces, with a header, a leaf netlist, a level above
    it and a compiled model in it."""
    if not FILTER_OSDI.is_file():
        pytest.fail(f"{FILTER_OSDI} is missing: run make osdi")
    folder = tmp_path / "clone with space" / "build dir"
    folder.mkdir(parents=True)
    (folder / "header.sp").write_text("* header\n.param vdd=1.2\n")
    (folder / "leaves.sp").write_text(".subckt divider top middle\nr1 top middle 1k\nr2 middle 0 1k\n.ends\n")
    (folder / "level.sp").write_text(".subckt pair top out\nx1 top out divider\n.ends\n")
    (folder / "behavioural.sp").write_text(BEHAVIOURAL.read_text())
    (folder / "lpf.osdi").write_bytes(FILTER_OSDI.read_bytes())
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "leaves.sp"))
    monkeypatch.setattr(ngspice, "KIT_OSDI", (folder / "lpf.osdi",))
    return folder


def test_deck_runs_in_a_folder_with_spaces(spaced):
    circuit = ["vdd vdd 0 {vdd}", "xpair vdd half pair",
               "vsel sel 0 0", "xlpf half vctrl sel sel sel vdd 0 lpf_model"]
    text = ngspice.deck("paths with spaces", circuit,
                        ngspice.transient(["v(half)", "v(vctrl)"], 1e-9, 20e-9, spaced / "out table.txt"),
                        includes=(spaced / "level.sp", spaced / "behavioural.sp"))
    ngspice.run(text, spaced / "run here", "deck")
    table = ngspice.read_table(spaced / "out table.txt")
    assert table["v(half)"][-1] == pytest.approx(0.6, rel=1e-6)
    assert table["v(vctrl)"][-1] == pytest.approx(0.6, rel=1e-3)


def test_unquoted_include_with_spaces_fails(spaced):
    text = "\n".join(["* unquoted", f".include {spaced / 'leaves.sp'}", "vdd top 0 1", "x1 top middle divider",
                      ".op", ".end", ""])
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(text, spaced / "run here", "unquoted")


@pytest.mark.parametrize("path", ["with'quote.sp", "line\nbreak.sp", ""])
def test_a_path_that_cannot_be_quoted_raises(path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.command_path(path)


def _unquoted(text):
    """Lines of a deck whose path argument is not quoted as its parser needs."""
    wrong = []
    for line in text.splitlines():
        word, _, rest = line.strip().partition(" ")
        if word.lower() == ".include" and not (rest.startswith('"') and rest.endswith('"')):
            wrong.append(line)
        elif word.lower() in ("pre_osdi", "wrdata") and not rest.startswith("'"):
            wrong.append(line)
    return wrong


def test_loop_decks_quote_every_path(spaced):
    from pllsim import logicloop, model
    text, _ = model.deck(model.Loop(), header=spaced / "header.sp")
    table = logicloop.BandTable(np.array([0.3, 0.6, 0.9]),
                                np.array([[3.6e9 - 30e6 * band + 100e6 * (v - 0.6) for v in (0.3, 0.6, 0.9)]
                                          for band in range(logicloop.BANDS)]))
    logic = logicloop.deck(logicloop.Case(table, 28.8))
    assert _unquoted(text) == [] and _unquoted(logic) == []
    assert text.count(".include") == 2 and "pre_osdi '" in text and "wrdata 'loop.txt'" in text
    assert "pre_osdi '" in logic and "wrdata 'loop.txt'" in logic
    assert _unquoted(".include /a b/c.sp\npre_osdi /x.osdi\nwrdata \"t.txt\" v(a)") != []


def test_include_quotes_the_path_once(tmp_path):
    path = tmp_path / "a b" / "level.sp"
    assert ngspice.include(path) == f'.include "{path}"'
    for quoted in (f'"{path}"', f'{tmp_path}/x"y.sp'):
        with pytest.raises(ngspice.SimulationError):
            ngspice.include(quoted)


def test_statistics_of_a_log():
    log = ("Accepted timepoints = 120\nRejected timepoints = 7\nTransient load time = 1.5\nAC load time = 0\n"
           "Total analysis time (seconds) = 2.25\nAccepted timepoints = 31000\n")
    assert ngspice.statistics(log) == {"points": 31000, "rejected": 7, "load_s": 1.5, "cpu_s": 2.25}
    assert ngspice.statistics("no figures") == {}


def test_transistor_loop_decks_quote_every_path(spaced):
    from pllsim import closedloop
    lock = closedloop.Lock(band=6, code=1, n_int=29, n_frac=461373, dither=1, pump=0.6, vctrl=0.6, c1=0.6,
                           offset=0.43e-9)
    held = closedloop.hold_deck(lock, 1.2, 20e-9, spaced / "hold table.txt")
    whole = closedloop.deck(lock, 1e-9, 100e-9, 1.2, spaced / "loop table.txt", "vctrl", held=True)
    for text in (held, whole):
        assert _unquoted(text) == []
    assert held.count(".include") == 3 and whole.count(".include") == 5


def test_run_past_its_cpu_limit_raises(tmp_path):
    text = "\n".join(["* long run", "v1 a 0 sin(0 1 1g)", "r1 a b 1k", "c1 b 0 1p",
                      ".control", "tran 1p 1m", ".endc", ".end", ""])
    with pytest.raises(ngspice.SimulationError, match="CPU minutes"):
        ngspice.run(text, tmp_path, "long", minutes=1 / 60)


def test_cpu_limit_reads_a_stopped_child():
    import signal
    assert ngspice.over_limit(-signal.SIGXCPU) and ngspice.over_limit(-signal.SIGKILL)
    assert not ngspice.over_limit(0) and not ngspice.over_limit(1)


def test_limited_run_returns_output_and_status():
    done = ngspice.limited_run(["sh", "-c", "echo out; echo err >&2; exit 3"], 1)
    assert (done.stdout, done.stderr, done.returncode) == ("out\n", "err\n", 3)
    spinning = ngspice.limited_run(["sh", "-c", "while :; do :; done"], 1 / 60)
    assert ngspice.over_limit(spinning.returncode)
