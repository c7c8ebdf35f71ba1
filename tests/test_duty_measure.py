"""Tests of the duty bench (benches/duty.py): its measurement (settled_duty, worst): a known duty read
right, a swapped edge caught, the worst seed picked in both orders, and missing, flat or garbled
waveforms refused; and its mismatch netlists (seed_cells): one draw for every device of every instance."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = str(Path(__file__).resolve().parents[1] / "benches")
if BENCHES not in sys.path:
    sys.path.append(BENCHES)          # after the root: benches/model.py must not hide the package
import duty  # noqa: E402

VDD = 0.7
T = 250e-12                            # 4 GHz


def clock(duty_frac, cycles=24, period=T, edge=15e-12, steps=200, phase=0.3, duty_start=None, n_start=0):
    """A trapezoid clock 0..VDD sampled at `steps` points a cycle: rising edges at (k + phase) T,
    high for duty_frac T (duty_start for the first n_start cycles)."""
    t = np.arange(cycles * steps + 1) * (period / steps)
    k = np.floor(t / period - phase)
    u = t - (k + phase) * period                          # time since the last rising edge
    d = np.where(k < n_start, duty_start if duty_start is not None else duty_frac, duty_frac)
    high = d * period
    up = np.clip((u + edge / 2) / edge, 0, 1)
    down = np.clip((high + edge / 2 - u) / edge, 0, 1)
    tail = np.clip((u - period + edge / 2) / edge, 0, 1)  # the next rising edge's first half
    return t, VDD * np.maximum(np.minimum(up, down), tail)


def test_known_duty_read_within_a_tenth():
    t, v = clock(0.40)
    d, f, cycles, drift = duty.settled_duty(t, v, VDD / 2, 0.0)
    assert d == pytest.approx(40.0, abs=0.1)
    assert f == pytest.approx(1 / T, rel=1e-4)
    assert cycles >= 16
    assert abs(drift) < 0.1


def test_swapped_edges_read_the_complement():
    t, v = clock(0.40)
    d, _, _, _ = duty.settled_duty(t, VDD - v, VDD / 2, 0.0)
    assert d == pytest.approx(60.0, abs=0.1)


def test_only_the_settled_cycles_count():
    # 35 % for the first 6 cycles, then 52 %: read from the 8th cycle on, 52 %
    t, v = clock(0.52, cycles=30, duty_start=0.35, n_start=6)
    d, _, cycles, _ = duty.settled_duty(t, v, VDD / 2, 8 * T)
    assert d == pytest.approx(52.0, abs=0.1)
    assert cycles >= 16
    whole, _, _, drift = duty.settled_duty(t, v, VDD / 2, 0.0)
    assert whole < 50.0 and drift > 5.0           # the unsettled start shows as drift


def test_worst_over_seeds_in_both_orders():
    a = {1: 49.2, 2: 52.7, 3: 47.1, 4: 50.0}
    b = dict(reversed(list(a.items())))
    for seeds in (a, b):
        assert duty.worst(seeds) == (47.1, 52.7, 3, 2)
    assert duty.worst({5: 50.5}) == (50.5, 50.5, 5, 5)


def test_too_few_cycles_fail():
    t, v = clock(0.5, cycles=12)
    with pytest.raises(ValueError):
        duty.settled_duty(t, v, VDD / 2, 0.0)
    t, v = clock(0.5, cycles=24)
    with pytest.raises(ValueError):
        duty.settled_duty(t, v, VDD / 2, 10 * T)  # 14 cycles left


def test_missing_flat_or_garbled_waveform_fails():
    t, v = clock(0.5)
    with pytest.raises(ValueError):
        duty.settled_duty(None, None, VDD / 2, 0.0)
    with pytest.raises(ValueError):
        duty.settled_duty([], [], VDD / 2, 0.0)
    with pytest.raises(ValueError):
        duty.settled_duty(t, np.full_like(t, VDD), VDD / 2, 0.0)          # flat high
    with pytest.raises(ValueError):
        duty.settled_duty(t, np.zeros_like(t), VDD / 2, 0.0)              # flat low
    with pytest.raises(ValueError):
        duty.settled_duty(t, v, VDD / 2, t[-1] + T)                       # window after the run
    with pytest.raises(ValueError):
        duty.settled_duty(t, v[:-5], VDD / 2, 0.0)                        # lengths differ
    bad = v.copy()
    bad[1000] = np.nan
    with pytest.raises(ValueError):
        duty.settled_duty(t, bad, VDD / 2, 0.0)
    with pytest.raises(ValueError):
        duty.settled_duty(t[::-1], v, VDD / 2, 0.0)                       # time runs backwards
    glitch = v.copy()
    i = np.flatnonzero(v > 0.99 * VDD)[300]
    glitch[i:i + 3] = 0.0                                                 # a dip inside a high phase
    with pytest.raises(ValueError):
        duty.settled_duty(t, glitch, VDD / 2, 0.0)
    with pytest.raises(ValueError):
        duty.settled_duty(t, v, 0.9, 0.0)                                 # threshold never crossed


def test_worst_refuses_what_is_not_a_duty():
    for bad in ({}, {1: float("nan")}, {1: 50.0, 2: None}, {1: 0.0}, {1: 100.0}, {1: "50"}, {1: True}):
        with pytest.raises(ValueError):
            duty.worst(bad)


TOY_CELLS = """* a toy netlist: a dco with two instances of one load, and an obuf
.subckt ld n vss g
Nsw nb g vss vss nmos_lvt l=20n nfin=1
Cb n nb 1f
.ends ld
.subckt dco vreg vss g p0 p1
Nr0 p1 p0 vss vss nmos_lvt l=40n nfin=4
Xl0 p0 vss g ld
Xl1 p1 vss g ld
.ends dco
.subckt obuf in out loc vdd vss
Np1 out in vdd vdd pmos_lvt l=20n
+ nfin=6
.ends obuf
"""


def test_every_instance_gets_its_own_draws(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(TOY_CELLS)
    path, n = duty.seed_cells(tmp_path, cells, 7)
    text = path.read_text()
    # dco: 1 device and 2 loads of 1; three obufs of 1 (a continuation line joined)
    assert n == 6
    offsets = [float(x) for x in re.findall(r"delvtrand=(\S+)", text)]
    assert len(offsets) == 6 and len(set(offsets)) == 6
    assert "dco_s07_xl0" in text and "dco_s07_xl1" in text and "obuf_s07_2" in text
    again, _ = duty.seed_cells(tmp_path, cells, 7)
    assert again.read_text() == text                      # a fixed seed draws the same
    other, _ = duty.seed_cells(tmp_path, cells, 8)
    assert "delvtrand" in other.read_text() and other.read_text() != text.replace("s07", "s08")
    assert np.std(offsets) > 0.003                        # drawn at mV scale, not zero


def test_missing_cell_in_the_netlist_fails(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(TOY_CELLS.replace(".subckt obuf", ".subckt outbuf").replace(".ends obuf", ".ends outbuf"))
    with pytest.raises(duty.BenchError):
        duty.seed_cells(tmp_path, cells, 1)


# ------------------------------------------------------------------------------------------------
# The settle run and the read run from its state

COPIES = [("n", "dco", ["obuf"] * 3, None),
          ("s01", "dco_s01", ["obuf_s01_0", "obuf_s01_1", "obuf_s01_2"], Path("duty_s01.sp"))]


def tran(deck):
    m = re.search(r"(?m)^\.tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", deck)
    assert m, "no .tran line"
    return float(m.group(1)), float(m.group(2)), float(m.group(3))


def test_settle_deck_kicks_each_ring_runs_coarse_and_keeps_its_state():
    deck = duty.seeds_deck("settle_a", "h.sp", "c.sp", "k.sp", 30, 64, 0.45, COPIES)
    assert re.search(r"(?m)^Instart 0 np0 pwl", deck) and re.search(r"(?m)^Is01start 0 s01p0 pwl", deck)
    step, stop, cap = tran(deck)
    assert step == pytest.approx(duty.SETTLE_TMAX, rel=1e-3) and cap == step
    assert stop == pytest.approx(duty.SETTLE, rel=1e-6)
    assert re.search(r"(?m)^\.options trtol=20$", deck)
    assert re.search(r"(?m)^wrnodev settle_a_state\.ic$", deck)
    assert ".include duty_s01.sp" in deck and "_state.ic\n.save" not in deck


def test_read_deck_starts_from_the_state_at_the_fine_step_without_kicks():
    deck = duty.seeds_deck("seeds_a", "h.sp", "c.sp", "k.sp", 30, 64, 0.45, COPIES, Path("settle_a_state.ic"))
    assert "start" not in re.sub(r"(?m)^\*.*$", "", deck).replace(".include settle_a_state.ic", "")
    assert re.search(r"(?m)^\.include settle_a_state\.ic$", deck)
    step, stop, cap = tran(deck)
    assert step == pytest.approx(duty.TMAX, rel=1e-3) and cap == step
    assert step <= 1 / (200 * 4.2e9) * 1.001                     # 200 steps a cycle at 4.2 GHz
    assert stop == pytest.approx(duty.READ_STOP, rel=1e-6)
    assert duty.READ_STOP * 3.8e9 >= duty.MIN_CYCLES + 2          # room for the cycles at 3.8 GHz
    assert "wrnodev" not in deck and "trtol" not in deck and "gminsteps" not in deck
    assert re.search(r"(?m)^\.save v\(vdd\) v\(nout0\) v\(np0\) v\(s01out0\) v\(s01p0\)$", deck)


STATE = """* Intermediate Transient Solution
* Circuit: * duty bench: settle_a
* Recorded at simulation time: 8e-09
.ic v(vdd) = 0.7
.ic v(np0) = 0.0050962
.ic v(np1) = 0.434817
.ic v(np2) = 0.260121
.ic v(xno0.a) = 0.161964
.ic v(s01p0) = -1.2e-05
.ic v(s01p1) = 0.224016
.ic v(s01p2) = 0.478807
"""


def test_state_with_every_ring_node_at_the_settle_time_is_taken(tmp_path):
    f = tmp_path / "settle_a_state.ic"
    f.write_text(STATE)
    assert duty.check_state(f, ["n", "s01"], 8e-9) == f


def test_missing_short_garbled_or_late_state_fails(tmp_path):
    f = tmp_path / "settle_a_state.ic"
    with pytest.raises(duty.BenchError):
        duty.check_state(f, ["n"], 8e-9)                          # no file
    for bad in (STATE.replace(".ic v(s01p2) = 0.478807\n", ""),   # a ring node missing
                STATE.replace("0.224016", "nan"),                 # a value that is no number
                STATE.replace("8e-09", "4e-09"),                  # recorded at another time
                STATE.replace("* Recorded at simulation time: 8e-09\n", ""),
                ""):
        f.write_text(bad)
        with pytest.raises(duty.BenchError):
            duty.check_state(f, ["n", "s01"], 8e-9)
    f.write_text(STATE)
    with pytest.raises(duty.BenchError):
        duty.check_state(f, ["n", "s02"], 8e-9)                   # a copy not in the state


def test_a_ring_that_stopped_before_the_end_of_the_settle_fails():
    t, v = clock(0.5, cycles=40)
    vreg = 2 * VDD                                               # threshold vreg/2 = VDD for p0 at 2 VDD swing
    good = {"time": t, "v(np0)": 2 * v}
    duty.rings_running(good, ["n"], vreg)
    stopped = 2 * v.copy()
    stopped[t > t[-1] - 1.5e-9] = 0.0                            # no edges in the last 1.5 ns
    with pytest.raises(duty.BenchError):
        duty.rings_running({"time": t, "v(np0)": stopped}, ["n"], vreg)
    with pytest.raises(duty.BenchError):
        duty.rings_running({"time": t, "v(np0)": np.zeros_like(t)}, ["n"], vreg)
    with pytest.raises(KeyError):
        duty.rings_running(good, ["s01"], vreg)                  # no waveform for that copy


# ------------------------------------------------------------------------------------------------
# The probe in two runs: the start (counted only) and the rest (read)

def test_probe_frequency_is_read_over_the_second_half_of_all_edges():
    # 10 edges in the start run, then 30 in the rest at 4 GHz: the second half (edges 20..39) lies
    # in the rest, from its 10th edge on; a rest that changes speed after that edge reads the later rate
    e0 = 0.5e-9 + np.arange(10) * 0.5e-9                   # 2 GHz while starting (not read)
    e1 = 0.1e-9 + np.arange(30) * 250e-12
    assert duty.probe_frequency(e0, e1, 6e-9) == pytest.approx(4e9, rel=1e-9)
    slow = np.concatenate([e1[:10], e1[9] + np.arange(1, 21) * 400e-12])   # 2.5 GHz from edge 10 on
    assert duty.probe_frequency(e0, slow, 6e-9) == pytest.approx(2.5e9, rel=1e-9)
    assert duty.probe_frequency([], e1, 6e-9) == pytest.approx(4e9, rel=1e-9)   # started late


def test_probe_frequency_refuses_few_edges_or_a_half_in_the_start_run():
    e1 = np.arange(12) * 250e-12
    with pytest.raises(ValueError):
        duty.probe_frequency(np.arange(3) * 1e-9, e1, 6e-9)         # 15 edges in all
    with pytest.raises(ValueError):
        duty.probe_frequency(np.arange(20) * 250e-12, e1, 6e-9)     # edge 16 of 32 is in the start
    with pytest.raises(ValueError):
        duty.probe_frequency([], [], 6e-9)


def test_probe_decks_start_coarse_then_read_at_the_probe_step():
    start = duty.probe_deck("probe_a_start", "h.sp", "c.sp", "k.sp", 0.45)
    assert len(re.findall(r"(?m)^Iq\dstart 0 q\dp0 pwl", start)) == len(duty.PROBE_BANDS)
    step, stop, _ = tran(start)
    assert step == pytest.approx(duty.SETTLE_TMAX, rel=1e-3)
    assert stop == pytest.approx(duty.PROBE_SPLIT, rel=1e-6)
    assert re.search(r"(?m)^wrnodev probe_a_start_state\.ic$", start)
    rest = duty.probe_deck("probe_a", "h.sp", "c.sp", "k.sp", 0.45, Path("probe_a_start_state.ic"))
    assert not re.search(r"(?m)^Iq\dstart", rest) and "trtol" not in rest
    step, stop, _ = tran(rest)
    assert step == pytest.approx(duty.PROBE_TMAX, rel=1e-3)
    assert stop == pytest.approx(duty.PROBE_STOP - duty.PROBE_SPLIT, rel=1e-6)
    assert duty.PROBE_STOP - duty.PROBE_SPLIT > duty.PROBE_TAIL
    assert "i(Vreg3)" in rest and re.search(r"(?m)^\.include probe_a_start_state\.ic$", rest)
