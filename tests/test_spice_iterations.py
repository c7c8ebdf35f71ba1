"""Unit tests of the cost count in model/spice.py: `rusage all` added to a deck's control block, the
transient iterations read from a log (known answers, two reports in both orders, a missing or
garbled line must fail) and summed over the runs of one process, and one real ngspice run counted."""

import shutil

import pytest

from model import spice

LOG_TAIL = """Total iterations = 1134
Transient iterations = {n}
Circuit Equations = 4
Transient timepoints = 565
Transient iterations for the last time point = 3
"""


def test_rusage_goes_before_the_last_endc():
    deck = "t\nR1 a 0 1\n.control\ntran 1n 10n\n.endc\n.end\n"
    out = spice.with_rusage(deck)
    assert out == "t\nR1 a 0 1\n.control\ntran 1n 10n\nrusage all\n.endc\n.end\n"


def test_rusage_uses_the_last_of_two_control_blocks():
    deck = ".control\nop\n.endc\n.control\ntran 1n 2n\n.ENDC\n.end\n"
    out = spice.with_rusage(deck)
    assert out.index("rusage all") > out.index("tran 1n 2n")
    assert out.count("rusage all") == 1


def test_a_deck_without_a_control_block_fails():
    with pytest.raises(spice.SpiceError):
        spice.with_rusage("t\nR1 a 0 1\n.tran 1n 10n\n.end\n")


def test_iterations_known_answer_not_the_last_point_line():
    assert spice.transient_iterations(LOG_TAIL.format(n=1128)) == 1128


def test_iterations_takes_the_last_report_in_either_order():
    a, b = LOG_TAIL.format(n=500), LOG_TAIL.format(n=2256)
    assert spice.transient_iterations(a + b) == 2256
    assert spice.transient_iterations(b + a) == 500


@pytest.mark.parametrize("text", ["", "Total iterations = 12\n", LOG_TAIL.format(n="lots"), LOG_TAIL.format(n=-4)])
def test_a_missing_or_garbled_count_fails(text):
    with pytest.raises(spice.SpiceError):
        spice.transient_iterations(text)


def test_counts_add_up_and_the_line_names_them(monkeypatch):
    monkeypatch.setattr(spice, "_COUNT", {"iterations": 0, "runs": 0})
    with pytest.raises(spice.SpiceError):
        spice.iteration_line()           # nothing counted: no figure
    spice.count(1000)
    spice.count(234)
    assert spice.iterations() == (1234, 2)
    assert spice.iteration_line().split("\n")[0] == "iterations = 1234"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH (CI installs it)")
def test_a_real_run_is_counted(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_COUNT", {"iterations": 0, "runs": 0})
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))     # no kit models needed for an RC
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = ("rc\nV1 a 0 PULSE(0 1 0 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 0.1n 50n\n"
            "let tend = time[length(time)-1]\nprint tend\n.endc\n.end\n")
    spice.run(deck, tmp_path, "rc", stop_time=50e-9)
    n, runs = spice.iterations()
    assert runs == 1 and 500 < n < 5000       # about two iterations a point over about 560 points
    assert "rusage all" in (tmp_path / "rc.sp").read_text()
