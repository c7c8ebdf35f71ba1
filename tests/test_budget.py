"""Short tests of the jitter budget's arithmetic (model/budget.py) with known answers."""

import json
import math

import numpy as np
import pytest

from model import budget

F = np.logspace(3, 9, 61)
THETA = 2 * np.pi * np.arange(64) / 64


def test_pure_sine_isf_white_noise_gives_the_closed_form():
    # Gamma = cos(theta), stationary white current noise: L = S_i Gamma_rms^2 / (2 q_max^2 w^2),
    # Gamma_rms^2 = 1/2 (the lecture notes' and the thesis's 1/f^2 phase noise)
    q_max, s_i = 1e-13, 4e-22
    h = np.cos(THETA) / q_max
    got = budget.ssb_dbc(budget.phase_psd_white(F, h, s_i))
    want = budget.closed_form_white_dbc(F, s_i, math.sqrt(0.5), q_max)
    assert np.allclose(got, want, atol=1e-9)
    # one value by hand at 1 MHz: 4e-22 * 0.5 / (2 * 1e-26 * (2 pi 1e6)^2) -> dBc/Hz
    i = int(np.argmin(abs(F - 1e6)))
    hand = 10 * math.log10(4e-22 * 0.5 / (2 * 1e-26 * (2 * math.pi * 1e6) ** 2))
    assert got[i] == pytest.approx(hand, abs=1e-9)
    # a factor of 2 in the noise moves L by 3.01 dB, never 6
    got2 = budget.ssb_dbc(budget.phase_psd_white(F, h, 2 * s_i))
    assert np.allclose(got2 - got, 10 * math.log10(2))


def test_flicker_upconverts_through_the_dc_term_only():
    q_max = 1e-13
    k1 = 1e-18                                    # A^2 (S_fl = k1 / f)
    # a pure sine ISF has no DC term: nothing up-converts
    sine = budget.phase_psd_flicker(F, np.cos(THETA) / q_max, np.full(THETA.size, k1))
    assert np.all(sine < 1e-12 * budget.phase_psd_flicker(F, np.full(THETA.size, 0.3 / q_max),
                                                            np.full(THETA.size, k1)))
    # an ISF with mean 0.3 (c0 = 0.6): S_phi = (0.3/q_max)^2 k1 / f / w^2
    h = (0.3 + np.cos(THETA)) / q_max
    got = budget.phase_psd_flicker(F, h, np.full(THETA.size, k1))
    want = (0.3 / q_max) ** 2 * k1 / F / (2 * np.pi * F) ** 2
    assert np.allclose(got, want, rtol=1e-9)
    # 30 dB/decade slope
    assert budget.ssb_dbc(got[:1])[0] - budget.ssb_dbc(got[10:11])[0] == pytest.approx(30.0, abs=1e-6)


def test_cyclostationary_noise_where_the_isf_is_zero_adds_nothing():
    q_max = 1e-13
    h = np.where(THETA < np.pi, 1.0, 0.0) / q_max
    on = np.where(THETA < np.pi, 1e-21, 0.0)      # noise only where the ISF is 1
    off = np.where(THETA < np.pi, 0.0, 1e-21)     # noise only where the ISF is 0
    a = budget.phase_psd_white(F, h, on)
    b = budget.phase_psd_white(F, h, off)
    assert np.all(b == 0)
    assert np.allclose(a, 0.5 * 1e-21 / q_max ** 2 / (2 * np.pi * F) ** 2)


def test_supply_pp_of_a_known_pushing_and_ripple():
    # 10 GHz/V pushing, 0.1 mV at 100 MHz, 4 GHz: frequency swing 1 MHz; TIE amplitude
    # (1e6 / 4e9) / (2 pi 1e8) = 0.398 ps; pp 0.796 ps
    pp = budget.supply_pp(10e9, 0.1e-3, 4e9, 100e6)
    assert pp == pytest.approx(2 * 0.25e-3 / (2 * math.pi * 1e8), rel=1e-12)
    assert pp * 1e12 == pytest.approx(0.7958, abs=1e-4)
    # the sign of the pushing does not change the pp
    assert budget.supply_pp(-10e9, 0.1e-3, 4e9, 100e6) == pp


def test_regulator_rejection_inverts_supply_pp():
    gv_dc = 2 * math.pi * 10e9                    # d omega / d v = 2 pi x 10 GHz/V
    rr = budget.regulator_rejection(gv_dc, 4e9, share_pp_s=1.8e-12, ripple_v=10e-3, f_rip=100e6)
    assert budget.supply_pp(10e9, rr["vreg_ripple_max_v"], 4e9, 100e6) == pytest.approx(1.8e-12, rel=1e-12)
    assert rr["rejection_db"] == pytest.approx(20 * math.log10(rr["vreg_ripple_max_v"] / 10e-3))


def test_bang_bang_bandwidth_and_ring_scaling():
    # G = sqrt(2/pi) x 1 x 1 ps / 2 ps = 0.399; f_bw = G x 250 MHz / 2 pi = 15.9 MHz
    assert budget.bb_bandwidth(1.0, 1e-12, 2e-12, 250e6) == pytest.approx(
        math.sqrt(2 / math.pi) * 0.5 * 250e6 / (2 * math.pi), rel=1e-12)
    # half the Kp, half the bandwidth
    assert budget.bb_bandwidth(0.5, 1e-12, 2e-12) == pytest.approx(budget.bb_bandwidth(1.0, 1e-12, 2e-12) / 2)
    # 4 ps of DCO jitter against a 2 ps share: the ring must grow by 4 (jitter goes as 1/sqrt(m))
    sc = budget.ring_scaling(4e-12, 672, 800e-15, 2e-12)
    assert sc["m_min"] == pytest.approx(4.0)
    assert sc["nfin_min"] == pytest.approx(2688)


def test_highpassed_white_phase_noise_integrates_to_the_known_jitter():
    # S_phi = a / f^2 high-passed at f_bw: integral of a / (f^2 + f_bw^2) from f1 to f2
    a, fbw, f0 = 1e-4, 5e6, 4e9
    f = np.logspace(3, 9, 3001)
    s = a / f ** 2 * budget.highpass(f, fbw)
    got = budget.rms_jitter(f, s, f0, (1e4, 1e8))
    var = a / fbw * (math.atan(1e8 / fbw) - math.atan(1e4 / fbw))
    assert got == pytest.approx(math.sqrt(var) / (2 * math.pi * f0), rel=2e-3)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.load_extraction(tmp_path / "nothing.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    with pytest.raises(budget.BudgetError):
        budget.load_extraction(bad)
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"f0_hz": 4e9, "vreg_v": 0.45, "q_max_c": 3e-13, "i_vreg_a": 2.8e-3,
                                   "isf": {"p0": {"theta": [0.1, float("nan")]}}}))
    with pytest.raises(budget.BudgetError):
        budget.load_extraction(partial)
    with pytest.raises(budget.BudgetError):
        budget.phase_psd_white(F, np.cos(THETA), [float("nan")])
    with pytest.raises(budget.BudgetError):
        budget.phase_psd_white(F, np.cos(THETA), -1e-21)
    with pytest.raises(budget.BudgetError):
        budget.bb_bandwidth(1.0, 1e-12, 0.0)


def test_isf_helpers_roundtrip_and_pulse_area():
    from model import isf
    # a known ISF (mean 0.2, first and third harmonics) sampled at golden-ratio kick phases
    x = np.sort(np.mod(2 * np.pi * isf.GOLDEN * np.arange(40), 2 * np.pi))
    g = 0.2 + 0.9 * np.cos(x + 0.4) + 0.1 * np.cos(3 * x - 1.0)
    coefs = isf.fourier(x, g, 3)
    assert coefs[0][0] / 2 == pytest.approx(0.2, abs=5e-3)
    assert coefs[1][0] == pytest.approx(0.9, abs=1e-2)
    assert coefs[1][1] == pytest.approx(0.4, abs=1e-2)
    xs = np.linspace(0, 2 * np.pi, 50, endpoint=False)
    assert np.allclose(isf.isf_eval(coefs, xs), 0.2 + 0.9 * np.cos(xs + 0.4) + 0.1 * np.cos(3 * xs - 1.0), atol=2e-2)
    # trapezoid pulses carry height x width each
    pts = np.array(isf.pulse_train([1e-9, 2e-9], 3e-12, 1e-12, 0.02))
    assert np.trapezoid(pts[:, 1], pts[:, 0]) == pytest.approx(2 * 0.02 * 3e-12, rel=1e-9)
    # golden-ratio kicks of the true period leave no phase gap of pi / 6 (harmonic 6 resolved),
    # while kicks spaced by a whole number of periods would all land on one phase
    th = np.sort(np.mod(2 * np.pi * isf.kick_plan(32, 1.0, 0.0, 6), 2 * np.pi))
    assert np.diff(np.append(th, th[0] + 2 * np.pi)).max() < np.pi / 6
