# ============================================================================
# test_report.py  figure lines and exit of the command benches
# ============================================================================
import pytest

from pllsim import report


def test_say_prints_a_figure_line(capsys):
    report.say("settle_us", 1.922864, 4)
    report.say("cycles_ok", 10)
    assert capsys.readouterr().out == "settle_us = 1.923\ncycles_ok = 10\n"


def test_note_prints_a_note_line(capsys):
    report.note("model estimate")
    assert capsys.readouterr().out == "note: model estimate\n"


def test_cpu_minutes_counts_this_process():
    before = report.cpu_minutes()
    total = 0
    for index in range(2_000_000):
        total += index
    assert report.cpu_minutes() > before >= 0


def test_run_returns_after_a_bench_that_passes(capsys):
    report.run(lambda: report.say("figure", 1.5), "demo")
    assert capsys.readouterr().out == "figure = 1.5\n"


def test_run_ends_a_failing_bench_with_status_one(capsys):
    def broken():
        raise KeyError("v(fb)")

    with pytest.raises(SystemExit) as ended:
        report.run(broken, "demo")
    assert ended.value.code == 1
    assert capsys.readouterr().err == "demo bench failed: KeyError: 'v(fb)'\n"
