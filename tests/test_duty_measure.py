"""Tests of the duty bench (benches/duty.py): its measurement (settled_duty, worst): a known duty read
right, a swapped edge caught, the worst seed picked in both orders, and missing, flat or garbled
waveforms refused; its probe reading (probe_reading): a known frequency and current read, a reversed
current, a ring still starting and garbled input refused; the seeds' decks' control lows at 1 mV;
and its mismatch netlists (seed_cells): one draw for every device of every instance."""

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
    n = duty.MIN_CYCLES
    t, v = clock(0.5, cycles=n)
    with pytest.raises(ValueError):
        duty.settled_duty(t, v, VDD / 2, 0.0)               # n - 1 whole cycles
    t, v = clock(0.5, cycles=24)
    with pytest.raises(ValueError):
        duty.settled_duty(t, v, VDD / 2, (24 - n + 0.1) * T)  # n - 1 cycles left
    _, _, cycles, _ = duty.settled_duty(t, v, VDD / 2, (24 - n - 1 + 0.1) * T)
    assert cycles == n


def test_ten_cycles_read_a_known_duty():
    t, v = clock(0.47, cycles=11, steps=100)
    d, f, cycles, drift = duty.settled_duty(t, v, VDD / 2, 0.0)
    assert cycles == 10
    assert d == pytest.approx(47.0, abs=0.05) and f == pytest.approx(1 / T, rel=1e-4)
    assert abs(drift) < 0.05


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
    assert re.search(r"(?m)^\.options rshunt=1e10$", deck)
    assert re.search(r"(?m)^wrnodev settle_a_state\.ic$", deck)
    assert ".include duty_s01.sp" in deck and "_state.ic\n.save" not in deck


def test_read_deck_starts_from_the_state_at_the_fine_step_without_kicks():
    deck = duty.seeds_deck("seeds_a", "h.sp", "c.sp", "k.sp", 30, 64, 0.45, COPIES, Path("settle_a_state.ic"))
    assert "start" not in re.sub(r"(?m)^\*.*$", "", deck).replace(".include settle_a_state.ic", "")
    assert re.search(r"(?m)^\.include settle_a_state\.ic$", deck)
    step, stop, cap = tran(deck)
    assert step == pytest.approx(duty.TMAX, rel=1e-3) and cap == step
    assert step <= 1 / (100 * 4.2e9) * 1.001                     # 100 steps a cycle at 4.2 GHz
    assert stop == pytest.approx(duty.READ_STOP, rel=1e-6)
    assert duty.READ_STOP * 3.8e9 >= duty.MIN_CYCLES + 2          # room for the cycles at 3.8 GHz
    assert "wrnodev" not in deck and "trtol" not in deck and "gminsteps" not in deck
    assert re.search(r"(?m)^\.options rshunt=1e10$", deck)           # as in the settle run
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
# The probe in two runs: the start (kicks, not read) and the rest (read)

def probe_wave(f=4e9, cycles=12, vreg=0.45, amps=2e-3, first=None):
    """p0 of a probe copy from its running state: a 0..vreg clock, and its vreg source's current
    (-amps on average, with a ripple of whole cycles); first: the first cycle's length (s)."""
    period = 1 / f
    t, v = clock(0.5, cycles=cycles, period=period, steps=120)
    v = v * vreg / VDD
    if first is not None:
        t = np.where(t < period, t * first / period, t + first - period)
    i = -amps * (1 + 0.5 * np.sin(2 * np.pi * f * t))
    return t, v, i


def test_probe_reads_frequency_and_current():
    t, v, i = probe_wave(f=4e9, amps=2e-3)
    f, current = duty.probe_reading(t, v, i, 0.45)
    assert f == pytest.approx(4e9, rel=1e-5)
    assert current == pytest.approx(2e-3, rel=1e-3)
    t, v, i = probe_wave(f=1.4e9, cycles=5, amps=2.9e-3)
    f, current = duty.probe_reading(t, v, i, 0.45)
    assert f == pytest.approx(1.4e9, rel=1e-5) and current == pytest.approx(2.9e-3, rel=5e-3)


def test_probe_refuses_a_reversed_current_a_ring_still_starting_or_garbage():
    t, v, i = probe_wave()
    with pytest.raises(ValueError):
        duty.probe_reading(t, v, -i, 0.45)                        # current into the source
    with pytest.raises(ValueError):
        duty.probe_reading(t, v, np.zeros_like(i), 0.45)
    t2, v2, i2 = probe_wave(first=325e-12)                        # first cycle 21 % long
    with pytest.raises(ValueError):
        duty.probe_reading(t2, v2, i2, 0.45)
    t3, v3, i3 = probe_wave(cycles=3)                             # 2 whole cycles
    with pytest.raises(ValueError):
        duty.probe_reading(t3, v3, i3, 0.45)
    bad = i.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        duty.probe_reading(t, v, bad, 0.45)
    with pytest.raises(ValueError):
        duty.probe_reading(t, v, i[:-3], 0.45)
    with pytest.raises(ValueError):
        duty.probe_reading(t, np.zeros_like(v), i, 0.45)          # no edges
    with pytest.raises(KeyError):
        duty.read_probe({"time": t, "v(q0p0)": v, "i(Vreg0)": i}, 0.45)   # bands 44.. missing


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
    assert "i(Vreg3)" in rest and re.search(r"(?m)^\.include probe_a_start_state\.ic$", rest)


def test_control_lows_at_one_millivolt_highs_untouched():
    from model import isf
    text = isf.controls("vdd", 62, 64, "c")
    low = duty.low_inputs(text, 1e-3)
    zeros = len(re.findall(r"(?m)^V\S+ \S+ 0 0$", text))
    assert zeros > 0
    assert len(re.findall(r"(?m)^V\S+ \S+ 0 0\.001$", low)) == zeros
    assert not re.search(r"(?m)^V\S+ \S+ 0 0$", low)
    assert low.count("{vdd}") == text.count("{vdd}")
    assert re.sub(r"(?m) 0\.001$", " 0", low) == text                # nothing else changed
    with pytest.raises(duty.BenchError):
        duty.low_inputs("* nothing here\nR1 a b 1k", 1e-3)


def test_seeds_decks_drive_the_controls_low_at_one_millivolt():
    deck = duty.seeds_deck("settle_a", "h.sp", "c.sp", "k.sp", 62, 64, 0.41, COPIES)
    assert re.search(r"(?m)^Vcb0 cdb0 0 0\.001$", deck)           # band 62: bit 0 low
    assert not re.search(r"(?m)^Vc\S+ \S+ 0 0$", deck)
