"""Unit tests of the cost count in model/spice.py: `rusage all` added to a deck's control block, the
transient iterations read from a log (known answers, two reports in both orders, a missing or
garbled line must fail) and summed over the runs of one process, and one real ngspice run counted."""

import shutil

import numpy as np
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


def _rc_fork(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_COUNT", {"iterations": 0, "runs": 0})
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return ("rc fork\nVk k 0 dc 0\nB1 a 0 v = sin(6.283e9*time) + v(k)*0.5*(0.5+0.5*tanh((time-3e-9)/1e-10))\n"
            "R1 a b 1k\nC1 b 0 1p\n.tran 1p 6n 0 1p\n.end\n")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH (CI installs it)")
def test_forked_twins_share_the_prefix_and_count_it_once(tmp_path, monkeypatch):
    deck = _rc_fork(tmp_path, monkeypatch)
    spice.run_forked(deck, tmp_path, "rcf", 2.5e-9, ["v(a)", "v(b)"],
                     {"plain": "alter vk dc = 0", "stepped": "alter vk dc = 1"}, stop_time=6e-9)
    a = spice.read_wrdata(tmp_path / "plain.dat")
    b = spice.read_wrdata(tmp_path / "stepped.dat")
    before_a, before_b = a["time"] < 2.5e-9, b["time"] < 2.5e-9
    assert (a["v(a)"][before_a] == b["v(a)"][before_b]).all()
    # the step is 0.5 V on the source from 3 ns on
    late_a, late_b = a["time"] > 5e-9, b["time"] > 5e-9
    assert abs((b["v(a)"][late_b].mean() - a["v(a)"][late_a].mean()) - 0.5) < 0.01
    n, runs = spice.iterations()
    shared = spice.transient_iterations((tmp_path / "fork.log").read_text())
    own = [spice.transient_iterations((tmp_path / f"{x}.log").read_text()) - shared for x in ("plain", "stepped")]
    assert runs == 1 and shared > 0 and min(own) > 0 and n == shared + sum(own)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH (CI installs it)")
def test_a_forked_branch_that_fails_fails_the_run(tmp_path, monkeypatch):
    deck = _rc_fork(tmp_path, monkeypatch)
    with pytest.raises(spice.SpiceError):
        spice.run_forked(deck, tmp_path, "rcf", 2.5e-9, ["v(a)"], {"bad": "alter nosuch dc = 1"}, stop_time=6e-9)


def test_a_forked_deck_takes_no_control_block(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_forked("t\nR1 a 0 1\n.control\ntran 1n 2n\n.endc\n.end\n", tmp_path, "x", 1e-9, ["v(a)"],
                         {"a": "alter r1 1"}, stop_time=2e-9)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH (CI installs it)")
def test_a_probe_branch_sets_what_the_shared_run_takes(tmp_path, monkeypatch):
    deck = _rc_fork(tmp_path, monkeypatch).replace("Vk k 0 dc 0", "Vk k 0 dc 0\nVa q 0 dc 0").replace(
        "B1 a 0 v = sin(6.283e9*time)", "B1 a 0 v = sin(6.283e9*time) + v(q)*(0.5+0.5*tanh((time-2e-9)/1e-10))")
    seen = {}

    def answer(folder):
        d = spice.read_wrdata(folder / "probe.dat")
        seen["end"] = float(d["time"][-1])
        return ["alter va dc = 0.25"]

    spice.run_forked(deck, tmp_path, "rcp", 4e-9, ["v(a)"], {"plain": "alter vk dc = 0"}, stop_time=6e-9,
                     probe={"fork": 1e-9, "until": 1.5e-9, "vectors": ["v(a)"], "answer": answer})
    assert 1.5e-9 <= seen["end"] < 1.6e-9
    a = spice.read_wrdata(tmp_path / "plain.dat")
    # the answer's 0.25 V from 2 ns on, and the probe's own iterations counted once
    late = (a["time"] > 3e-9) & (a["time"] < 3.9e-9)
    ref = np.sin(6.283e9 * a["time"][late])
    assert np.allclose(a["v(a)"][late] - ref, 0.25, atol=1e-3)
    n, runs = spice.iterations()
    logs = {x: spice.transient_iterations((tmp_path / f"{x}.log").read_text())
            for x in ("fork_probe", "probe", "fork", "plain")}
    assert n == logs["fork"] + (logs["probe"] - logs["fork_probe"]) + (logs["plain"] - logs["fork"])
