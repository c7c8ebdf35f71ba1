"""Unit tests of model/measure.py: known answers tight enough to catch a factor of 2, a swapped edge or
a sign; both orders where a maximum is picked; garbled inputs must raise."""

import math

import numpy as np
import pytest

from model import measure as m

PS = 1e-12


def square(duty_frac, period=1e-9, cycles=10, vhigh=0.7, t_edge=10e-12, n=2000, phase=0.1):
    """A trapezoidal square wave: rising edge at (k + phase) period, high for duty_frac period."""
    t = np.linspace(0, cycles * period, cycles * n + 1)
    u = np.mod(t / period - phase, 1.0) * period           # time since the last rising edge
    ramp = t_edge / 2
    high = duty_frac * period
    v = np.clip(np.minimum((u + ramp) / t_edge, (high + ramp - u) / t_edge), 0, 1)
    v = np.maximum(v, np.clip((u - period + ramp) / t_edge, 0, 1))
    return t, vhigh * v


# ---------------------------------------------------------------------------------- crossings

def test_crossings_linear_interpolation_exact():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert m.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25], abs=1e-15)
    assert m.crossings(t, v, 0.25, "fall") == pytest.approx([1.75], abs=1e-15)


def test_rising_and_falling_edges_differ():
    t, v = square(0.3)
    rise = m.crossings(t, v, 0.35, "rise")
    fall = m.crossings(t, v, 0.35, "fall")
    assert rise[:3] == pytest.approx([0.1e-9, 1.1e-9, 2.1e-9], abs=1e-14)
    assert fall[:3] == pytest.approx([0.4e-9, 1.4e-9, 2.4e-9], abs=1e-14)


@pytest.mark.parametrize("t, v", [
    ([], []),                                   # empty
    ([0, 1, 2], [0, 1]),                        # wrong lengths
    ([0, 1, 2, 3], [0, np.nan, 0, 1]),          # NaN in v
    ([0, np.nan, 2, 3], [0, 1, 0, 1]),          # NaN in t
    ([0, 2, 1, 3], [0, 1, 0, 1]),               # unsorted time
    ([0, 1, 1, 3], [0, 1, 0, 1]),               # repeated time point
])
def test_crossings_refuses_garbled_input(t, v):
    with pytest.raises(ValueError):
        m.crossings(t, v, 0.5)


def test_crossings_refuses_never_crossed_and_too_few():
    t, v = square(0.5)
    with pytest.raises(ValueError, match="never crossed"):
        m.crossings(t, v, 0.8)
    with pytest.raises(ValueError, match="never crossed"):
        m.crossings(t, v, -0.1)
    with pytest.raises(ValueError, match="fewer than"):
        m.crossings(t, v, 0.35, "rise", min_count=11)
    assert m.crossings(t, v, 0.35, "rise", min_count=10).size == 10
    with pytest.raises(ValueError):
        m.crossings(t, v, 0.35, "up")
    with pytest.raises(ValueError):
        m.crossings(t, v, float("nan"))


# ---------------------------------------------------------------------------------- R8 threshold

def ring_node(swing=0.38, f=4e9, cycles=40, n=200):
    """A ring node: a sine from 0 to swing (V) at f; its supply vreg = 0.38 V with 2 mV ripple."""
    t = np.arange(cycles * n + 1) * (1 / f / n)
    v = swing / 2 * (1 + np.sin(2 * math.pi * f * t))
    vreg = 0.38 + 0.002 * np.sin(2 * math.pi * 100e6 * t)
    return t, v, vreg


def test_half_supply_of_the_nodes_own_supply():
    t, _, vreg = ring_node()
    assert m.half_supply(vreg, t) == pytest.approx(0.19, abs=2e-5)
    assert m.half_supply([0.7, 0.7, 0.7]) == pytest.approx(0.35)
    with pytest.raises(ValueError):
        m.half_supply([])
    with pytest.raises(ValueError):
        m.half_supply([0.7, np.nan])
    with pytest.raises(ValueError):
        m.half_supply([0.0, 0.0])                # supply not up
    with pytest.raises(ValueError):
        m.half_supply([0.7, 0.7], t=[0.0, 1.0, 2.0])


def test_r8_ring_node_timed_at_half_its_own_supply():
    t, v, vreg = ring_node()
    th = m.half_supply(vreg, t)
    edges = m.crossings(t, v, th, "rise", min_count=30)
    assert m.frequency(edges) == pytest.approx(4e9, rel=1e-5)
    assert m.duty(t, v, th) == pytest.approx(50.0, abs=0.2)


def test_r8_vdd_half_on_a_ring_node_is_caught():
    t, v, _ = ring_node()
    vdd_half = 0.66 / 2
    # Near the crest: crossed, but the duty is far from the truth (about 24 %, not 50 %).
    assert m.duty(t, v, vdd_half) < 30
    # A ring node that stops a little short of vreg never reaches vdd/2 at all.
    t, v, _ = ring_node(swing=0.32)
    with pytest.raises(ValueError, match="never crossed"):
        m.crossings(t, v, vdd_half, "rise", min_count=30)


# ---------------------------------------------------------------------------------- frequency, periods

def test_frequency_and_periods_whole_cycles():
    edges = 1e-9 + np.arange(11) * 250 * PS
    assert m.frequency(edges) == pytest.approx(4e9, rel=1e-12)
    assert m.periods(edges) == pytest.approx(np.full(10, 250 * PS), rel=1e-9)
    for bad in ([], [1e-9], [2e-9, 1e-9, 3e-9], [1e-9, np.nan, 2e-9]):
        with pytest.raises(ValueError):
            m.frequency(bad)
        with pytest.raises(ValueError):
            m.periods(bad)


# ---------------------------------------------------------------------------------- TIE and pp

def sj_edges(a=1 * PS, fm=100e6, f=4e9, cycles_m=10):
    k = np.arange(int(cycles_m * f / fm) + 1)
    return k / f + a * np.sin(2 * math.pi * fm * k / f)


def test_tie_of_a_1ps_sine_is_2ps_pp():
    edges = sj_edges()
    assert m.peak_to_peak(m.tie(edges, period=250 * PS)) == pytest.approx(2 * PS, rel=1e-6)
    x = m.tie(edges)
    assert m.peak_to_peak(x) == pytest.approx(2 * PS, rel=0.03)
    a, p = m.sine_fit(edges, x, 100e6)
    assert a == pytest.approx(1 * PS, rel=0.01)


def test_tie_sign_late_edge_is_positive():
    edges = np.arange(10) * 250 * PS
    edges[5] += 3 * PS
    x = m.tie(edges, period=250 * PS)
    assert x[5] - x[4] == pytest.approx(3 * PS, rel=1e-6)
    assert np.argmax(x) == 5


def test_tie_refuses_missed_edge_and_garbage():
    edges = np.delete(np.arange(20) * 250 * PS, 7)
    with pytest.raises(ValueError, match="missed or extra"):
        m.tie(edges)
    with pytest.raises(ValueError):
        m.tie([0.0, 1.0])                        # too few for a fitted line
    with pytest.raises(ValueError):
        m.tie([0.0, 1.0, 2.0], period=-1.0)
    with pytest.raises(ValueError):
        m.tie([0.0, 2.0, 1.0])


def test_peak_to_peak_both_orders():
    assert m.peak_to_peak([1.0, -2.0, 3.0]) == 5.0
    assert m.peak_to_peak([3.0, -2.0, 1.0]) == 5.0
    assert m.peak_to_peak([-2.0, 3.0, 1.0]) == 5.0
    for bad in ([], [1.0, np.nan]):
        with pytest.raises(ValueError):
            m.peak_to_peak(bad)


# ---------------------------------------------------------------------------------- duty

def test_duty_30_is_30_not_70():
    t, v = square(0.3)
    assert m.duty(t, v, 0.35) == pytest.approx(30.0, abs=0.05)
    assert m.duty(t, 0.7 - v, 0.35) == pytest.approx(70.0, abs=0.05)


def test_duty_per_cycle_and_worst_in_both_orders():
    # Two halves: 40 % then 60 %, and the reverse; the mean and the per-cycle values follow.
    t1, v1 = square(0.4, cycles=4)
    t2, v2 = square(0.6, cycles=4)
    t = np.concatenate([t1, t2[1:] + t1[-1]])
    # whole cycles run from the first rising edge to the last: 4 cycles of the first half, 3 of the second
    for v, want in ((np.concatenate([v1, v2[1:]]), (4 * 40 + 3 * 60) / 7),
                    (np.concatenate([v2, v1[1:]]), (4 * 60 + 3 * 40) / 7)):
        mean, each = m.duty(t, v, 0.35, per_cycle=True)
        assert mean == pytest.approx(want, abs=0.05)
        assert each.min() == pytest.approx(40.0, abs=0.05)
        assert each.max() == pytest.approx(60.0, abs=0.05)


def test_duty_refuses_glitch_and_short_runs():
    t, v = square(0.5)
    v = v.copy()
    i = np.searchsorted(t, 0.3e-9)
    v[i:i + 3] = 0.0                            # a glitch low inside a high phase
    with pytest.raises(ValueError, match="glitch"):
        m.duty(t, v, 0.35)
    t, v = square(0.5, cycles=1, phase=0.1)
    with pytest.raises(ValueError):
        m.duty(t, v, 0.35)                       # one rising edge: no whole cycle
    with pytest.raises(ValueError):
        m.duty(t, v, 0.9)


# ---------------------------------------------------------------------------------- sine fit

def test_sine_fit_amplitude_phase_and_sign():
    t = np.sort(np.random.default_rng(1).uniform(0, 30e-9, 3000))   # uneven steps, like ngspice
    x = 0.3 + 0.01 * np.cos(2 * math.pi * 100e6 * t + 0.7)
    a, p = m.sine_fit(t, x, 100e6)
    assert a == pytest.approx(0.01, rel=1e-3)
    assert p == pytest.approx(0.7, abs=1e-3)
    a, p = m.sine_fit(t, 0.01 * np.sin(2 * math.pi * 100e6 * t), 100e6)
    assert p == pytest.approx(-math.pi / 2, abs=1e-3)          # sin = cos(x - pi/2)


def test_sine_fit_refuses():
    t = np.linspace(0, 5e-9, 100)
    with pytest.raises(ValueError, match="whole period"):
        m.sine_fit(t, np.sin(t), 100e6)           # 5 ns holds no 10 ns period
    with pytest.raises(ValueError, match="gap"):
        m.sine_fit(np.linspace(0, 100e-9, 11), np.zeros(11), 100e6)   # 10 ns steps at 100 MHz
    with pytest.raises(ValueError):
        m.sine_fit(t, np.sin(t), 0.0)
    with pytest.raises(ValueError):
        m.sine_fit(t, np.sin(t)[:-1], 100e6)


# ---------------------------------------------------------------------------------- spur

def pm_edges(beta, fm=250e6, fc=4e9, cycles_m=8):
    """Rising edges of cos(2 pi fc t + beta sin(2 pi fm t)): 2 pi fc t + phi(t) = 2 pi k."""
    k = np.arange(int(cycles_m * fc / fm) + 1, dtype=float)
    t = k / fc
    for _ in range(20):
        t = (k - beta * np.sin(2 * math.pi * fm * t) / (2 * math.pi)) / fc
    return t


def test_spur_of_a_known_pm_beta():
    for beta in (0.05, 0.01):
        edges = pm_edges(beta)
        assert m.spur_dbc(edges, m.tie(edges), 250e6) == pytest.approx(20 * math.log10(beta / 2), abs=0.05)


def test_spur_refuses():
    edges = pm_edges(0.05)
    with pytest.raises(ValueError):
        m.spur_dbc(edges, m.tie(edges)[:-1], 250e6)
    with pytest.raises(ValueError, match="zero"):
        m.spur_dbc(edges, np.zeros(edges.size), 250e6)
    with pytest.raises(ValueError):
        m.spur_dbc(edges[:5], m.tie(edges[:5]), 250e6)   # under one reference period


# ---------------------------------------------------------------------------------- phasor sum

def test_phasor_sum_known_two_terms():
    pp, shares = m.phasor_sum([(1 * PS, 0.0), (1 * PS, math.pi / 2)])
    assert pp == pytest.approx(2 * math.sqrt(2) * PS, rel=1e-12)
    assert shares == pytest.approx([0.5, 0.5])
    pp, shares = m.phasor_sum([(1 * PS, 0.0), (0.5 * PS, math.pi / 3)])
    assert pp == pytest.approx(2 * math.sqrt(1.75) * PS, rel=1e-12)
    assert shares.sum() == pytest.approx(1.0)


def test_phasor_sum_cancelling_term_both_orders():
    pp, shares = m.phasor_sum([(2 * PS, 0.3), (1 * PS, 0.3 + math.pi)])
    assert pp == pytest.approx(2 * PS, rel=1e-9)
    assert shares == pytest.approx([2.0, -1.0])
    pp, shares = m.phasor_sum([(1 * PS, 0.3 + math.pi), (2 * PS, 0.3)])
    assert pp == pytest.approx(2 * PS, rel=1e-9)
    assert shares == pytest.approx([-1.0, 2.0])


def test_phasor_sum_refuses():
    for bad in ([], [(1e-12,)], [(np.nan, 0.0)], [(-1e-12, 0.0)], [(1e-12, 0.0), (1e-12, math.pi)]):
        with pytest.raises(ValueError):
            m.phasor_sum(bad)


# ---------------------------------------------------------------------------------- ISF

KAPPA = 0.5      # shear of the test oscillator: amplitude errors turn into phase while settling


def limit_cycle(kicks, dx, f=4e9, cycles=None, n=200):
    """A limit-cycle oscillator with an exact solution, in time u counted in periods:
    r' = r (1 - r^2), theta' = 2 pi + KAPPA (r^2 - 1); node v = 0.19 (1 + r cos theta) V.
    At each kick time (s) x = r cos theta gains dx[k]. Its ISF against x kicks is
    -sin theta + KAPPA cos theta, that is cos(p) + KAPPA sin(p) at phase p from x's rising crossing."""
    T = 1 / f
    if cycles is None:
        cycles = int(np.ceil(kicks[-1] / T)) + 8
    u = np.arange(cycles * n + 1) / n
    bounds = np.concatenate([[0.0], np.asarray(kicks, dtype=float) / T, [u[-1] + 1]])
    r0, th0 = 1.0, 0.0
    v = np.empty_like(u)

    def state(s):                                  # s: time since the segment's start
        e = 1 + c * np.exp(-2 * s)
        return e ** -0.5, th0 + 2 * math.pi * s + KAPPA / 2 * np.log(e / (1 + c))

    for k in range(bounds.size - 1):
        a, b = bounds[k], bounds[k + 1]
        c = 1 / r0 ** 2 - 1
        sel = (u >= a) & (u < b)
        r, th = state(u[sel] - a)
        v[sel] = 0.19 * (1 + r * np.cos(th))
        if k < bounds.size - 2:
            r, th = state(b - a)
            x, y = r * np.cos(th) + dx[k], r * np.sin(th)
            th0 = th + (math.atan2(y, x) - th + math.pi) % (2 * math.pi) - math.pi
            r0 = math.hypot(x, y)
    return u * T, v


def true_isf(theta):
    return np.cos(theta) + KAPPA * np.sin(theta)


def isf_run(count=24, spacing=6, sign_alternate=True):
    T = 250 * PS
    frac = np.random.default_rng(7).permutation(count) / count
    kicks = (2 + spacing * np.arange(count) + frac) * T
    c_node, v_swing = 1e-15, 0.19                 # q_max = C V (the peak amplitude of this node)
    q = 0.5e-18 * np.where(np.arange(count) % 2 & sign_alternate, -1.0, 1.0)
    dx = q / (c_node * v_swing)
    t, v = limit_cycle(kicks, dx)
    t2, v2 = limit_cycle([], [], cycles=int(round(t[-1] / T)))
    th = m.half_supply(np.full(t.size, 0.38), t)
    ek = m.crossings(t, v, th, "rise", min_count=10)
    et = m.crossings(t2, v2, th, "rise", min_count=10)
    return ek, et, kicks, q, c_node * v_swing


def test_isf_from_kicks_recovers_a_known_isf_with_sign():
    ek, et, kicks, q, q_max = isf_run()
    theta, gamma = m.isf_from_kicks(ek, et, kicks, q, q_max, t_ref_edge=et[0])
    assert np.all(np.diff(theta) > 0) and theta[0] >= 0 and theta[-1] < 2 * math.pi
    # the test oscillator's own second order is about 3 dx = 0.008 at this kick (it scales with q)
    assert gamma == pytest.approx(true_isf(theta), abs=0.015)
    # positive charge at the rising edge advances the phase; at the falling edge it delays it
    assert gamma[np.argmin(np.abs(theta - 0.0))] > 0.9
    assert gamma[np.argmin(np.abs(theta - math.pi))] < -0.9
    c0, c1, th1 = m.isf_fourier(theta, gamma, 1)
    assert c0 == pytest.approx(0.0, abs=0.02)
    assert c1 == pytest.approx(math.hypot(1, KAPPA), rel=0.02)
    assert th1 == pytest.approx(-math.atan(KAPPA), abs=0.03)


def test_isf_from_kicks_needs_settling():
    ek, et, kicks, q, q_max = isf_run()
    _, gamma = m.isf_from_kicks(ek, et, kicks, q, q_max, t_ref_edge=et[0], settle_cycles=3)
    theta0, gamma0 = m.isf_from_kicks(ek, et, kicks, q, q_max, t_ref_edge=et[0], settle_cycles=0)
    assert np.abs(gamma0 - true_isf(theta0)).max() > 0.1       # the unsettled edge is wrong
    with pytest.raises(ValueError, match="settle"):
        m.isf_from_kicks(ek, et, kicks, q, q_max, t_ref_edge=et[0], settle_cycles=6)


def test_isf_from_kicks_refuses():
    ek, et, kicks, q, q_max = isf_run(count=4)
    good = dict(t_ref_edge=et[0])
    with pytest.raises(ValueError):
        m.isf_from_kicks(ek, et, kicks, q[:-1], q_max, **good)
    with pytest.raises(ValueError):
        m.isf_from_kicks(ek, et, kicks, 0.0, q_max, **good)
    with pytest.raises(ValueError):
        m.isf_from_kicks(ek, et, kicks, q, -1.0, **good)
    with pytest.raises(ValueError):
        m.isf_from_kicks(ek, et, kicks[::-1], q, q_max, **good)
    with pytest.raises(ValueError):
        m.isf_from_kicks([], et, kicks, q, q_max, **good)
    with pytest.raises(ValueError, match="T/4"):
        m.isf_from_kicks(ek + 100 * PS, et, kicks, q, q_max, **good)
    with pytest.raises(ValueError):
        m.isf_from_kicks(ek, et, kicks + 1e-6, q, q_max, **good)


def test_isf_from_kicks_kicked_edge_past_the_twins_record():
    # the twin's record ends just before its partner of the kicked copy's last edge: that edge has
    # no partner and is left out; the answer is that of both records whole (the period, read from the
    # twin, moves by one edge fewer)
    ek, et, kicks, q, q_max = isf_run()
    theta, gamma = m.isf_from_kicks(ek, et, kicks, q, q_max, t_ref_edge=et[0])
    last = ek[-1]
    cut = et[et < last - 10 * PS]                  # the twin's edge near `last` is beyond its record
    assert cut.size == et.size - 1 or cut.size == et.size - 2
    theta2, gamma2 = m.isf_from_kicks(ek, cut, kicks, q, q_max, t_ref_edge=et[0])
    assert np.allclose(theta2, theta, atol=1e-3) and np.allclose(gamma2, gamma, atol=1e-3)
    # a kicked record moved by a third of a period is still refused
    with pytest.raises(ValueError, match="T/4"):
        m.isf_from_kicks(ek + 83 * PS, cut, kicks, q, q_max, t_ref_edge=et[0])


def test_isf_from_supply_pulses_sensitivity_and_sign():
    # Edges built from a known sensitivity S(theta) = 1e9 (0.4 + cos theta) rad/(V s).
    T, count = 250 * PS, 20
    frac = np.random.default_rng(3).permutation(count) / count
    pulses = (2 + 5 * np.arange(count) + frac) * T
    area = 10e-3 * 2 * PS                          # 10 mV for 2 ps
    s_true = lambda th: 1e9 * (0.4 + np.cos(th))
    twin = np.arange(count * 5 + 8) * T
    phi = np.zeros(twin.size)
    for tk in pulses:
        phi += np.where(twin > tk, s_true(2 * math.pi * ((tk / T) % 1)) * area, 0.0)
    kicked = twin - phi * T / (2 * math.pi)        # phase advanced = edge earlier
    theta, s = m.isf_from_supply_pulses(kicked, twin, pulses, area, t_ref_edge=twin[0])
    assert s == pytest.approx(s_true(theta), rel=1e-6)
    c0, c1, th1 = m.isf_fourier(theta, s, 1)
    assert c0 == pytest.approx(0.8e9, rel=1e-3)   # c0 / 2 is the mean
    assert c1 == pytest.approx(1e9, rel=1e-3)
    assert th1 == pytest.approx(0.0, abs=1e-3)
    _, s_neg = m.isf_from_supply_pulses(kicked, twin, pulses, -area, t_ref_edge=twin[0])
    assert s_neg == pytest.approx(-s, rel=1e-9)
    with pytest.raises(ValueError):
        m.isf_from_supply_pulses(kicked, twin, pulses, 0.0, t_ref_edge=twin[0])


def test_isf_fourier_convention():
    x = np.arange(32) * 2 * math.pi / 32
    g = 0.3 + np.cos(x + 0.5) + 0.2 * np.cos(2 * x - 1.0)
    c0, c1, th1 = m.isf_fourier(x, g, 1)
    assert (c0, c1, th1) == pytest.approx((0.6, 1.0, 0.5), abs=1e-12)
    _, c2, th2 = m.isf_fourier(x[::-1], g[::-1], 2)           # order of samples doesn't matter
    assert (c2, th2) == pytest.approx((0.2, -1.0), abs=1e-12)
    _, c1, th1 = m.isf_fourier(x, -np.sin(x), 1)
    assert (c1, th1) == pytest.approx((1.0, math.pi / 2), abs=1e-12)


def test_isf_fourier_refuses():
    x = np.arange(16) * 2 * math.pi / 16
    with pytest.raises(ValueError):
        m.isf_fourier(x, np.cos(x)[:-1], 1)
    with pytest.raises(ValueError):
        m.isf_fourier(x, np.where(x > 1, np.nan, 1.0), 1)
    with pytest.raises(ValueError):
        m.isf_fourier(x + 1.0, np.cos(x), 1)                   # theta past 2 pi
    with pytest.raises(ValueError):
        m.isf_fourier(np.append(x, x[3]), np.append(np.cos(x), 0.0), 1)   # repeated phase
    with pytest.raises(ValueError, match="not resolved"):
        m.isf_fourier(x[:8], np.cos(x[:8]), 1)                 # half the cycle has no kick
    with pytest.raises(ValueError):
        m.isf_fourier(x, np.cos(x), 0)


# ---------------------------------------------------------------------------------- jitter

def test_integrated_jitter_flat_noise():
    f = np.logspace(3, 9, 601)
    L = np.full(f.size, -100.0)
    want = math.sqrt(2 * 1e-10 * (100e6 - 10e3)) / (2 * math.pi * 4e9)
    assert m.integrated_jitter(f, L, 10e3, 100e6, 4e9) == pytest.approx(want, rel=1e-9)
    assert want == pytest.approx(5.63e-12, rel=1e-3)


def test_integrated_jitter_one_over_f_squared():
    f = np.logspace(4, 8, 2001)
    L = -80 - 20 * np.log10(f / 1e5)               # -80 dBc/Hz at 100 kHz, -20 dB a decade
    power = 1e-8 * 1e10 * (1 / 1e4 - 1 / 1e8)
    want = math.sqrt(2 * power) / (2 * math.pi * 4e9)
    assert m.integrated_jitter(f, L, 1e4, 1e8, 4e9) == pytest.approx(want, rel=0.01)
    # clipping: a grid wider than the band gives the band's answer
    f_wide = np.logspace(3, 9, 3001)
    L_wide = -80 - 20 * np.log10(f_wide / 1e5)
    assert m.integrated_jitter(f_wide, L_wide, 1e4, 1e8, 4e9) == pytest.approx(want, rel=0.01)


def test_integrated_jitter_refuses():
    f = np.logspace(4, 8, 41)
    L = np.full(f.size, -100.0)
    with pytest.raises(ValueError, match="not covered"):
        m.integrated_jitter(f, L, 1e3, 1e8, 4e9)
    with pytest.raises(ValueError, match="empty"):
        m.integrated_jitter(f, L, 1e7, 1e6, 4e9)
    with pytest.raises(ValueError):
        m.integrated_jitter(f, L[:-1], 1e4, 1e8, 4e9)
    with pytest.raises(ValueError):
        m.integrated_jitter(f[::-1], L, 1e4, 1e8, 4e9)
    with pytest.raises(ValueError):
        m.integrated_jitter(f, np.where(f > 1e6, np.nan, -100.0), 1e4, 1e8, 4e9)
    with pytest.raises(ValueError):
        m.integrated_jitter(f, L, 1e4, 1e8, 0.0)
    with pytest.raises(ValueError):
        m.integrated_jitter([], [], 1e4, 1e8, 4e9)
