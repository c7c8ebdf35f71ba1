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
