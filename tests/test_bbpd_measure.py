"""The detector bench's flip point (benches/bbpd.py): the fb delay at which its decisions turn."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
_spec = importlib.util.spec_from_file_location("bench_bbpd", ROOT / "benches/bbpd.py")
bbpd = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bbpd)

DELTAS = np.arange(-6, 7) * 1e-12          # a rising staircase of fb delays, 1 ps apart


def test_flip_point_on_a_rising_staircase():
    dec = (DELTAS > 1.2e-12).astype(int)    # decides late from +2 ps on
    assert bbpd.flip_point(dec, DELTAS) == pytest.approx(1.5e-12)


def test_flip_point_of_an_inverted_detector_is_the_same_point():
    dec = (DELTAS <= 1.2e-12).astype(int)   # the same detector with its sense inverted
    assert bbpd.flip_point(dec, DELTAS) == pytest.approx(1.5e-12)
    dec = (DELTAS <= -3.5e-12).astype(int)  # a different point: not read off the other end
    assert bbpd.flip_point(dec, DELTAS) == pytest.approx(-3.5e-12)


@pytest.mark.parametrize("dec", [np.zeros(13, int), np.ones(13, int),          # never flips
                                 np.array([0, 0, 0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1]),   # not monotonic
                                 np.array([1, 1, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0]),   # nor this
                                 np.array([0, 0, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2])])  # not a decision
def test_flip_point_refuses_a_staircase_without_one_flip(dec):
    with pytest.raises(ValueError):
        bbpd.flip_point(dec, DELTAS)


def test_flip_index_is_the_first_cycle_of_the_final_decision():
    dec = (DELTAS > 1.2e-12).astype(int)             # decides late from index 8 (+2 ps) on
    assert bbpd.flip_index(dec) == 8
    assert bbpd.flip_index(1 - dec) == 8              # the same index for an inverted sense
    dec = (DELTAS > -5.5e-12).astype(int)            # flips after the first level
    assert bbpd.flip_index(dec) == 1


@pytest.mark.parametrize("dec", [np.zeros(13, int), np.array([0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1])])
def test_flip_index_refuses_what_flip_point_refuses(dec):
    with pytest.raises(ValueError):
        bbpd.flip_index(dec)


def test_flip_band_of_a_monotonic_staircase_is_flip_point():
    dec = (DELTAS > 1.2e-12).astype(int)
    assert bbpd.flip_band(dec, DELTAS) == pytest.approx((1.5e-12, 0.0))
    assert bbpd.flip_band(1 - dec, DELTAS) == pytest.approx((1.5e-12, 0.0))


def test_flip_band_spans_the_turns_of_a_staircase_that_turns_more_than_once():
    dec = np.array([1, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 0, 0])   # turns at -1.5, -0.5 and +0.5 ps
    centre, half = bbpd.flip_band(dec, DELTAS)
    assert centre == pytest.approx(-0.5e-12)
    assert half == pytest.approx(1.0e-12)
    dec = np.array([0, 0, 0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1])   # turns at -3.5, -2.5, -1.5 ps
    assert bbpd.flip_band(dec, DELTAS) == pytest.approx((-2.5e-12, 1.0e-12))


@pytest.mark.parametrize("dec", [np.zeros(13, int), np.ones(13, int),
                                 np.array([0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0]),   # ends alike
                                 np.array([0, 0, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 1])])  # not a decision
def test_flip_band_refuses_a_staircase_whose_ends_do_not_differ(dec):
    with pytest.raises(ValueError):
        bbpd.flip_band(dec, DELTAS)


def test_decisions_read_q_late_in_each_cycle_before_the_run_stops():
    period, marks = 1e-9, np.array([0.5e-9, 1.5e-9, 2.5e-9])
    t = np.linspace(0, 3.0e-9, 3001)                        # the run stops at the last cycle's READ_END
    q = np.zeros_like(t)
    q[(t > 1.5e-9 + 30e-12) & (t < 2.5e-9 + 30e-12)] = 0.7  # late in cycle 1 only, decided 30 ps after ck
    dec = bbpd.decisions(t, q, 0.35, marks, [period] * 3)
    print(f"decisions {dec.tolist()}, read at {bbpd.READ_AT} of a cycle, runs stop at {bbpd.READ_END}")
    assert dec.tolist() == [0, 1, 0]
    assert bbpd.READ_AT < bbpd.READ_END <= 0.5             # read before ck falls and before the stop
    assert marks[-1] + bbpd.READ_END * period <= t[-1] + 1e-18
    q_slow = np.where(t > 1.5e-9 + 0.5 * period, 0.7, 0.0)  # settles only after ck falls: not a decision
    assert bbpd.decisions(t, q_slow, 0.35, marks, [period] * 3).tolist() == [0, 0, 1]


# The resolve case: decision time against ln(1 / input difference), both sides pooled in one fit

PS = 1e-12
OFFSETS = np.array([side * m for m in bbpd.RESOLVE_PS for side in (1, -1)]) * PS
WINDOW = 500 * PS


def synthetic(tau=20 * PS, t0=40 * PS, balance=-1.3 * PS):
    """A latch that regenerates with time constant tau: the resolve series about its balance."""
    delays = balance + OFFSETS
    times = t0 + tau * np.log(PS / np.abs(OFFSETS))
    late = (OFFSETS > 0).astype(int)
    return delays, times, late, np.ones(OFFSETS.size, bool)


def test_fit_reads_the_time_constant_and_the_balance():
    fit = bbpd.fit_regeneration(*synthetic(), WINDOW)
    print(f"tau {fit['tau'] / PS:.3f} ps, balance {fit['balance'] / PS:.4f} ps, nearest {fit['nearest'] / PS:.4f} ps")
    assert fit["tau"] == pytest.approx(20 * PS, rel=0.01)
    assert fit["t0"] == pytest.approx(40 * PS, abs=0.5 * PS)
    assert fit["balance"] == pytest.approx(-1.3 * PS, abs=0.001 * PS)
    assert fit["n"] == OFFSETS.size
    assert bbpd.fit_regeneration(*synthetic(tau=40 * PS), WINDOW)["tau"] == pytest.approx(40 * PS, rel=0.01)


def test_fit_shows_a_swapped_sign():
    delays, times, late, moved = synthetic()
    swapped = 2 * 40 * PS - times                 # decisions faster the closer the inputs: not a latch
    assert bbpd.fit_regeneration(delays, swapped, late, moved, WINDOW)["tau"] == pytest.approx(-20 * PS, rel=0.01)


def test_fit_pools_both_sides_with_the_balance_between_them():
    delays, times, late, moved = synthetic(balance=0.0)
    times = times + np.where(late == 1, 2 * PS, 0.0)   # the late side 2 ps slower: one fit over both
    fit = bbpd.fit_regeneration(delays, times, late, moved, WINDOW)
    assert fit["tau"] == pytest.approx(20 * PS, rel=0.02)
    assert abs(fit["balance"]) < 0.01 * PS


def test_fit_is_the_same_in_either_order():
    delays, times, late, moved = synthetic()
    order = np.random.default_rng(3).permutation(OFFSETS.size)
    a = bbpd.fit_regeneration(delays, times, late, moved, WINDOW)
    b = bbpd.fit_regeneration(delays[::-1], times[::-1], late[::-1], moved[::-1], WINDOW)
    c = bbpd.fit_regeneration(delays[order], times[order], late[order], moved[order], WINDOW)
    assert a["tau"] == pytest.approx(b["tau"], rel=1e-9) == pytest.approx(c["tau"], rel=1e-9)
    assert a["balance"] == pytest.approx(b["balance"], abs=1e-18)


def test_fit_leaves_out_a_case_that_kept_its_level():
    delays, times, late, moved = synthetic()
    moved[-1] = False                             # the last case kept the level before it: no time
    times[-1] = 0.0
    fit = bbpd.fit_regeneration(delays, times, late, moved, WINDOW)
    assert fit["n"] == OFFSETS.size - 1
    assert fit["tau"] == pytest.approx(20 * PS, rel=0.01)


def test_fit_refuses_an_undecided_case():
    delays, times, late, moved = synthetic()
    times[-2] = WINDOW                            # never settled in its half period
    with pytest.raises(ValueError, match="undecided"):
        bbpd.fit_regeneration(delays, times, late, moved, WINDOW)


@pytest.mark.parametrize("garble", ["nan_time", "nan_delay", "missing", "late_not_a_decision", "no_split",
                                    "one_side"])
def test_fit_refuses_a_missing_or_garbled_case(garble):
    delays, times, late, moved = synthetic()
    if garble == "nan_time":
        times[3] = np.nan
    elif garble == "nan_delay":
        delays[5] = np.inf
    elif garble == "missing":
        times = times[:-1]
    elif garble == "late_not_a_decision":
        late[2] = 2
    elif garble == "no_split":
        late[0], late[1] = 0, 1                   # fb 10 ps late read early, 10 ps early read late
    elif garble == "one_side":
        moved[late == 0] = False                  # no timed case on the early side
        moved[1] = True
    with pytest.raises(ValueError):
        bbpd.fit_regeneration(delays, times, late, moved, WINDOW)


def test_side_check_refuses_a_balance_that_follows_the_last_decision():
    late = (OFFSETS > 0).astype(int)
    bbpd.side_check(OFFSETS, late)
    near = late.copy()
    near[-1] = 1                                  # 0.01 ps early read late: within the flip's reading
    bbpd.side_check(OFFSETS, near)
    far = late.copy()
    far[np.flatnonzero(np.isclose(OFFSETS, -0.3 * PS))] = 1   # 0.3 ps early read late
    with pytest.raises(ValueError, match="against its side"):
        bbpd.side_check(OFFSETS, far)


def test_settle_time_reads_the_last_entry_into_the_rail_band():
    vdd, edge, end = 0.7, 1.0e-9, 1.5e-9
    t = np.linspace(0.9e-9, 1.5e-9, 6001)
    ramp = np.clip((t - (edge + 30 * PS)) / (20 * PS), 0, 1)
    q, qb = vdd * ramp, vdd * (1 - ramp)          # q rises from 30 to 50 ps after the edge
    time, moved = bbpd.settle_time(t, q, qb, vdd, edge, end)
    print(f"settled {time / PS:.2f} ps after the edge (the ramp reaches 90 % at 48 ps)")
    assert moved and time == pytest.approx(48 * PS, abs=0.05 * PS)
    time, moved = bbpd.settle_time(t, qb, q, vdd, edge, end)      # the other way: the same time
    assert moved and time == pytest.approx(48 * PS, abs=0.05 * PS)
    assert bbpd.settle_time(t, np.zeros_like(t), np.full_like(t, vdd), vdd, edge, end) == (0.0, False)
    hang = np.full_like(t, 0.35 * vdd)            # q part-way to the end: undecided, the whole window
    time, moved = bbpd.settle_time(t, hang, np.full_like(t, vdd), vdd, edge, end)
    assert moved and time == pytest.approx(end - edge, abs=1e-15)
    both_low = np.zeros_like(t)                   # q and qb alike: no decision
    assert bbpd.settle_time(t, both_low, both_low, vdd, edge, end)[0] == pytest.approx(end - edge, abs=1e-15)
    with pytest.raises(ValueError):
        bbpd.settle_time(t, np.full_like(t, np.nan), qb, vdd, edge, end)


def test_resolve_names():
    assert bbpd.resolve_name(1, 0.3) == "resolve_late_0p3_ps"
    assert bbpd.resolve_name(-1, 10) == "resolve_early_10_ps"
    assert bbpd.resolve_name(-1e-12, 0.01) == "resolve_early_0p01_ps"
