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
