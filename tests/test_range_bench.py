"""Tests of the range bench's measurement and planning code (benches/range.py): known answers,
swapped or unequal inputs, garbled inputs."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location("range_bench", Path(__file__).resolve().parents[1] / "benches/range.py")
rb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rb)


def square(period, duty, t_end, step, vdd=0.7, delay=0.0):
    """A clock at loc with 1 ps edges, sampled every `step`, as the bench's data dict."""
    t = np.arange(0.0, t_end + step / 2, step)
    phase = np.mod(t - delay, period) / period
    edge = 1e-12 / period
    v = np.where(phase < duty, np.minimum(1, phase / edge), np.maximum(0, 1 - (phase - duty) / edge))
    return {"time": t, "v(loc0)": vdd * v, "v(vdd)": np.full_like(t, vdd)}


# ---- frequency reads ---------------------------------------------------------------------------

def test_pooled_freq_known_answer_whatever_the_duty():
    T = 700e-12
    rise = 0.1e-9 + T * np.arange(3)
    fall = rise + 0.42 * T
    f, n, first, last = rb.pooled_freq(rise, fall[:2])
    assert f == pytest.approx(1 / T, rel=1e-12)
    assert n == 3 and first == rise[0] and last == rise[-1]


def test_pooled_freq_uses_one_set_when_the_other_holds_no_cycle():
    T = 300e-12
    f, n, _, _ = rb.pooled_freq([1e-9], 1e-9 + 0.5 * T + T * np.arange(2))
    assert f == pytest.approx(1 / T) and n == 1


def test_pooled_freq_refuses_no_cycle_too_few_and_garbled():
    with pytest.raises(rb.BenchError):
        rb.pooled_freq([1e-9], [1.3e-9])
    with pytest.raises(rb.BenchError):
        rb.pooled_freq([1e-9, 2e-9], [1.5e-9], min_cycles=2)
    with pytest.raises(rb.BenchError):
        rb.pooled_freq([2e-9, 1e-9], [])
    with pytest.raises(rb.BenchError):
        rb.pooled_freq([1e-9, np.nan], [])


def test_read_freq_reads_a_clock_at_half_vdd():
    T = 500e-12
    d = square(T, 0.47, 3e-9, 2e-12, delay=37e-12)
    f, n = rb.read_freq(d, 0.2e-9, 0.2e-9 + 1.65 * T, "clock")
    assert f == pytest.approx(1 / T, rel=2e-4)
    assert n >= 1


def test_read_freq_refuses_a_coarse_step_and_a_short_window():
    T = 500e-12
    coarse = square(T, 0.5, 3e-9, 12e-12)            # 42 steps a cycle, under 50
    with pytest.raises(rb.BenchError, match="1/50"):
        rb.read_freq(coarse, 0.2e-9, 2.5e-9, "coarse")
    fine = square(T, 0.5, 3e-9, 2e-12)
    with pytest.raises(rb.BenchError):
        rb.read_freq(fine, 0.2e-9, 0.2e-9 + 0.45 * T, "short")


def test_window_freq_keeps_rising_edges_and_six_edges_by_default():
    T = 200e-12
    d = square(T, 0.5, 3e-9, 1e-12)
    assert rb.window_freq(d, 0.05e-9, 2.9e-9, "w") == pytest.approx(1 / T, rel=1e-4)
    with pytest.raises(rb.BenchError):
        rb.window_freq(d, 0.05e-9, 0.05e-9 + 3 * T, "w")


# ---- means, ripple, charge ---------------------------------------------------------------------

def test_interval_mean_known_answers():
    t = np.linspace(0, 4e-9, 4001)
    T = 1e-9
    y = 0.45 + 0.01 * np.sin(2 * np.pi * t / T)
    assert rb.interval_mean(t, y, 0.3e-9, 2.3e-9) == pytest.approx(0.45, abs=1e-7)
    assert rb.interval_mean(t, 2 * t, 1e-9, 3e-9) == pytest.approx(4e-9, rel=1e-9)


def test_interval_mean_refuses_empty_or_outside():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(rb.BenchError):
        rb.interval_mean(t, t, 0.5e-9, 0.5e-9)
    with pytest.raises(rb.BenchError):
        rb.interval_mean(t, t, 0.5e-9, 2e-9)
    with pytest.raises(rb.BenchError):
        rb.interval_mean(t, np.full(11, np.nan), 0.1e-9, 0.5e-9)


def test_ripple_at_end_sign_and_size():
    # i_hold = A sin(w t): free-running, C dv/dt = i, so v = mean - A / (w C) cos(w t)
    T, A, C = 700e-12, 2e-3, 1e-9
    w = 2 * np.pi / T
    for n_end, expect in ((3.0, -A / (w * C)), (3.25, 0.0), (3.5, A / (w * C))):
        t = np.linspace(0, n_end * T, 6001)
        r = rb.ripple_at_end(t, 1e-3 + A * np.sin(w * t), T, C)
        assert r == pytest.approx(expect, abs=1e-3 * A / (w * C))


def test_ripple_at_end_scales_with_one_over_c_and_refuses_bad_input():
    T = 500e-12
    t = np.linspace(0, 2 * T, 2001)
    i = 1e-3 * np.sin(2 * np.pi * t / T)
    assert rb.ripple_at_end(t, i, T, 0.5e-9) == pytest.approx(2 * rb.ripple_at_end(t, i, T, 1e-9))
    with pytest.raises(rb.BenchError):
        rb.ripple_at_end(t, i, 3 * T, 1e-9)
    with pytest.raises(rb.BenchError):
        rb.ripple_at_end(t, i, T, 0.0)


def test_step_charge_known_answer():
    t = np.linspace(0, 1e-9, 10001)
    base, q = 3e-3, 20e-12                            # the source pushes 20 pC into vreg in 20 ps
    i = np.full_like(t, base)
    pulse = (t >= 0.5e-9) & (t < 0.52e-9)
    i[pulse] -= q / 20e-12
    assert rb.step_charge(t, i, 0.5e-9, base) == pytest.approx(q, rel=2e-3)
    with pytest.raises(rb.BenchError):
        rb.step_charge(t, i, 0.95e-9, base)


# ---- roots of the hold current -----------------------------------------------------------------

def hold_current(v, root=0.4483, slope=0.03):
    """Follower exponential less a ring current rising with v, zero at root (a falling curve)."""
    return 3e-3 * (np.exp(-(np.asarray(v) - root) / slope) - 1) - 0.02 * (np.asarray(v) - root)


def test_ladder_root_finds_the_zero_within_a_tenth_of_a_millivolt():
    levels = 0.448 + np.array([-40e-3, -20e-3, 0, 20e-3, 40e-3])
    for root in (0.4101, 0.4483, 0.4937):
        levels_c = 0.64 * {0.4101: 0.665, 0.4483: 0.7, 0.4937: 0.735}[root] + np.array([-40e-3, -20e-3, 0, 20e-3, 40e-3])
        assert rb.ladder_root(levels_c, hold_current(levels_c, root)) == pytest.approx(root, abs=1e-3)
    assert rb.ladder_root(levels, hold_current(levels)) == pytest.approx(0.4483, abs=1e-4)
    two = levels[2:4]
    assert rb.ladder_root(two, hold_current(two)) == pytest.approx(0.4483, abs=2e-3)


def test_ladder_root_refuses_unbracketed_rising_and_unsorted():
    levels = 0.448 + np.array([-40e-3, -20e-3, 0, 20e-3, 40e-3])
    with pytest.raises(rb.BenchError, match="no zero"):
        rb.ladder_root(levels, hold_current(levels, root=0.55))
    with pytest.raises(rb.BenchError, match="does not fall"):
        rb.ladder_root(levels, -hold_current(levels))
    with pytest.raises(rb.BenchError, match="increase"):
        rb.ladder_root(levels[::-1], hold_current(levels[::-1]))
    with pytest.raises(rb.BenchError):
        rb.ladder_root([0.45], [1e-3])


def test_secant_root_known_answer_in_both_orders():
    v_a, v_b = 0.4503, 0.4483
    i = lambda v: -0.1 * (v - 0.44861)
    assert rb.secant_root(v_a, i(v_a), v_b, i(v_b)) == pytest.approx(0.44861, abs=1e-9)
    assert rb.secant_root(v_b, i(v_b), v_a, i(v_a)) == pytest.approx(0.44861, abs=1e-9)


def test_secant_root_refuses_rising_far_and_equal():
    with pytest.raises(rb.BenchError, match="rises"):
        rb.secant_root(0.452, 1e-4, 0.450, -1e-4)
    with pytest.raises(rb.BenchError, match="mV from"):
        rb.secant_root(0.452, 1.0e-3, 0.450, 1.05e-3)
    with pytest.raises(rb.BenchError):
        rb.secant_root(0.45, 1e-4, 0.45, 2e-4)


# ---- start state -------------------------------------------------------------------------------

STATE = """* Intermediate Transient Solution
.ic v(vdd) = 0.7
.ic v(xreg.g) = 0.645227
.ic v(vreg) = 0.44867
.ic v(xreg.vreg_int) = 0.44
"""


def test_state_with_sets_vreg_only():
    out = rb.state_with(STATE, "vreg", 0.448613)
    assert ".ic v(vreg) = 0.448613\n" in out
    assert ".ic v(xreg.g) = 0.645227" in out and ".ic v(xreg.vreg_int) = 0.44" in out


def test_state_with_refuses_a_missing_or_doubled_node():
    with pytest.raises(rb.BenchError):
        rb.state_with(STATE, "p0", 0.1)
    with pytest.raises(rb.BenchError):
        rb.state_with(STATE + ".ic v(vreg) = 0.5\n", "vreg", 0.45)


# ---- planning ----------------------------------------------------------------------------------

def linear_law(t_top, t_bot):
    return lambda code: t_top + (t_bot - t_top) * rb.law_x(code)


def test_period_law_reproduces_a_linear_law_and_refuses_a_falling_one():
    law = linear_law(118e-12, 714e-12)
    fitted = rb.period_law([(rb.TOP, law(rb.TOP)), ((48, 0), law((48, 0)))])
    for code in ((0, 0), (20, 127), (63, 127)):
        assert fitted(code) == pytest.approx(law(code), rel=1e-9)
    with pytest.raises(rb.BenchError):
        rb.period_law([(rb.TOP, 700e-12), ((0, 0), 100e-12)])
    with pytest.raises(rb.BenchError):
        rb.period_law([(rb.TOP, 100e-12)])


def check_groups(groups):
    assert groups[0][0] == 0 and groups[-1][1] == 63
    for (a, b), (c, _) in zip(groups, groups[1:]):
        assert c == b and b > a                       # each group's last band is the next one's first


def test_band_groups_one_group_when_every_code_is_at_the_cap():
    slow = linear_law(60 * rb.TMAX_CAP, 400 * rb.TMAX_CAP)     # every code over 54 steps of the cap
    groups = rb.band_groups(slow)
    assert groups == [(0, 63)]


def test_band_groups_bound_the_step_ratio():
    law = linear_law(72e-12, 345e-12)                 # ff: 13.9 to 2.9 GHz
    groups = rb.band_groups(law, 1.35)
    check_groups(groups)
    assert len(groups) > 2
    for a, b in groups:
        if b > a + 1:
            assert rb.time_step(law, (a, 0)) / rb.time_step(law, (b, rb.FINE_MAX)) <= 1.35
    with pytest.raises(rb.BenchError):
        rb.band_groups(law, 1.0)


def test_group_codes_snake_up_from_fine_0_with_the_msb_reads():
    codes = rb.group_codes(10, 13, 11)
    assert codes[:4] == [(10, 0), (10, 127), (11, 127), (11, 0)]
    assert codes[4:7] == [(11, 63), (11, 64), (11, 63)]
    assert codes[7:] == [(12, 0), (12, 127), (13, 127), (13, 0)]
    assert rb.group_codes(10, 13, 13) == rb.snake(range(10, 14))    # band 13 belongs to the next group
    assert rb.group_codes(60, 63, 63)[-3:] == [(63, 63), (63, 64), (63, 63)]


def test_carry_weight_both_ways():
    assert rb.carry_weight((31, 0), (32, 0)) == 32
    assert rb.carry_weight((32, 127), (31, 127)) == 32
    assert rb.carry_weight((47, 0), (48, 0)) == 16
    assert rb.carry_weight((6, 0), (7, 0)) == 1
    assert rb.carry_weight((5, 0), (5, 127)) == 0
    with pytest.raises(rb.BenchError):
        rb.carry_weight((5, 0), (7, 0))


def test_plan_settles_then_reads_each_code_and_waits_out_carries():
    law = linear_law(118e-12, 714e-12)
    codes = [(33, 127), (33, 0), (32, 0), (32, 127), (31, 127), (31, 63)]
    steps, end = rb.plan(codes, law, {5: rb.MSB_WINDOW})
    for (t, code, a, b, both), (t_next, *_) in zip(steps, steps[1:] + [(end,)]):
        assert b == pytest.approx(t_next)
    t, code, a, b, both = steps[1]                     # a fine step
    T = law(code)
    assert (a - t, b - a, both) == (pytest.approx(rb.SETTLE_MIN + rb.SETTLE_FRAC * T),
                                    pytest.approx(rb.READ_WINDOW * T), False)
    t, code, a, b, both = steps[4]                     # 32 to 31: a carry of 32
    T = law(code)
    assert a - t == pytest.approx(rb.SETTLE_MIN + rb.SETTLE_FRAC * T + rb.CARRY_SETTLE)
    assert b - a == pytest.approx(rb.CARRY_WINDOW * T) and both
    assert steps[2][4] is False                        # 33 to 32: a carry of 1
    assert steps[5][3] - steps[5][2] == pytest.approx(rb.MSB_WINDOW * law((31, 63)))


def test_pooled_freq_both_needs_a_cycle_of_each():
    T = 300e-12
    rise = 1e-9 + T * np.arange(3)
    with pytest.raises(rb.BenchError, match="each|rising and of falling"):
        rb.pooled_freq(rise, rise[:1] + 0.5 * T, both=True)
    f, n, _, _ = rb.pooled_freq(rise, rise[:2] + 0.5 * T, both=True)
    assert f == pytest.approx(1 / T) and n == 3


def test_overlaps_known_answer_and_refusals():
    lo = np.array([1.00, 1.08, 1.17])
    hi = np.array([1.10, 1.20, 1.30])
    ov = rb.overlaps(lo, hi)
    assert ov == pytest.approx([(1.10 - 1.08) / 0.12 * 100, (1.20 - 1.17) / 0.13 * 100])
    with pytest.raises(rb.BenchError, match="band 1"):
        rb.overlaps(lo, np.array([1.10, 1.05, 1.30]))
    with pytest.raises(rb.BenchError):
        rb.overlaps(hi, lo)                            # swapped ends
    with pytest.raises(rb.BenchError):
        rb.overlaps(lo[:1], hi[:1])


def test_deck_holds_the_hold_source_and_its_vector():
    text = rb.deck("x", "h.sp", "c.sp", "k.sp", [(1e-9, (1, 0))], (0, 0), 2e-9, 3e-12, "0.7", "0.7", "0",
                   extra="Vh vreg 0 0.45\n", vectors=("i(Vh)",))
    assert "Vh vreg 0 0.45" in text
    assert "wrdata x.dat v(loc0) v(vreg) v(vdd) i(Vdr) i(Vh)" in text
    assert ".save v(loc0) v(vreg) v(vdd) i(Vdr) i(Vh)" in text
    assert math.isclose(float(text.split(".tran ")[1].split()[0]), 3e-12)
