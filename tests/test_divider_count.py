"""Divider bench counts: loc edges between fb edges, at the base frequency and in the burst."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
_spec = importlib.util.spec_from_file_location("bench_divider", ROOT / "benches/divider.py")
divider = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(divider)

T = 250e-12                                   # 4 GHz loc


def chain(n, periods, first=1, lag=20e-12):
    """loc rising edges at (k + 0.75) T and fb edges as a chain from a reset gives them: the retime's
    edge before the reset, a first period of n + first cycles, then periods of n."""
    loc = (np.arange(400) + 0.75) * T
    idx = [0, n + first]
    for _ in range(periods - 1):
        idx.append(idx[-1] + n)
    return loc, loc[np.array(idx)] + lag


@pytest.mark.parametrize("n", divider.COUNT_NS)
def test_chain_count_reads_n(n):
    loc, fb = chain(n, 4)
    end = divider.base_cycles(n) * T
    print(f"N = {n}: fb edges {np.round(fb * 1e9, 3)} ns, base ends {end * 1e9:.3f} ns")
    assert divider.chain_count(loc, fb, n, end) == n


def test_base_cycles_hold_the_counted_periods():
    for n in divider.COUNT_NS:
        loc, fb = chain(n, 6)
        need = divider.SETTLE_PERIODS + divider.COUNT_PERIODS
        assert fb[need] < divider.base_cycles(n) * T - 100e-12


def test_chain_count_reports_a_wrong_count():
    loc, fb = chain(16, 4)
    fb[2] += T                                # the second period one loc cycle long, the next short
    assert divider.chain_count(loc, fb, 16, 1e-6) == 17
    loc, fb = chain(16, 4)
    fb[2:] += T                               # a counter that divides by 17 once
    assert divider.chain_count(loc, fb, 16, 1e-6) == 17
    loc, fb = chain(8, 4)                     # a chain dividing by half of what was asked
    assert divider.chain_count(loc, fb, 16, 1e-6) == 8


def test_chain_count_refuses_periods_past_the_base():
    loc, fb = chain(18, 4)
    with pytest.raises(ValueError):
        divider.chain_count(loc, fb, 18, fb[2] + 1e-12)
    with pytest.raises(ValueError):
        divider.chain_count(loc, fb[:2], 18, 1e-6)           # too few fb edges


def test_burst_count_skips_the_first_period_and_reads_the_burst():
    f_top = divider.F_TOP
    start = 10.25e-9
    slow = (np.arange(41) + 0.75) * T
    fast = start + (np.arange(60) + 0.75) / f_top
    loc = np.concatenate([slow, fast])
    # fb: 12-cycle periods on the combined edges, the one spanning the switch left partly slow
    k0 = 39
    fb = loc[np.arange(k0, loc.size, 12)] + 15e-12
    assert divider.burst_count(loc, fb, 12, start, f_top) == 12
    fb_bad = loc[np.concatenate([np.arange(k0, 60, 12), np.arange(63, loc.size, 13)])] + 15e-12
    assert divider.burst_count(loc, fb_bad, 12, start, f_top) == 13
    with pytest.raises(ValueError):
        divider.burst_count(loc, fb[:3], 12, start, f_top)  # no whole burst periods
