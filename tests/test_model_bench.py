"""Tests of the model bench's fits and figure code (benches/model.py): known answers, swapped
inputs, garbled inputs."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parents[1] / "benches/model.py")
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)

LAW = {"dco_rf": 0.0101, "dco_p0_s": 117e-12, "dco_p1_s": 8.0e-12, "dco_p2_s": 0.055e-12}


def law_points(law):
    pts = [(b, f, float(mb.law_freq(law, b, f))) for b in (0, 9, 18, 27, 36, 45, 54, 63) for f in (0, 127)]
    pts += [(49, f, float(mb.law_freq(law, 49, f))) for f in range(0, 128, 16)]
    return pts


def test_law_fit_recovers_a_known_law():
    p, err = mb.fit_law(law_points(LAW))
    assert err < 1e-4
    assert p["dco_rf"] == pytest.approx(LAW["dco_rf"], rel=1e-2)
    assert p["dco_p1_s"] == pytest.approx(LAW["dco_p1_s"], rel=1e-2)


def test_law_fit_sees_a_doubled_fine_step():
    doubled = dict(LAW, dco_rf=2 * LAW["dco_rf"])
    p, _ = mb.fit_law(law_points(doubled))
    assert p["dco_rf"] == pytest.approx(doubled["dco_rf"], rel=1e-2)


def test_law_fit_refuses_garbled_and_short_input():
    with pytest.raises(mb.BenchError):
        mb.fit_law(law_points(LAW)[:3])
    bad = law_points(LAW)
    bad[4] = (bad[4][0], bad[4][1], float("nan"))
    with pytest.raises(mb.BenchError):
        mb.fit_law(bad)
    with pytest.raises(mb.BenchError):      # no band with two fine codes
        mb.fit_law([(b, 0, float(mb.law_freq(LAW, b, 0))) for b in range(0, 64, 8)])


def test_calibration_lands_on_the_target():
    for n in (12, 16, 18):
        band, fine, frac = mb.calibration(dict(LAW, fref_hz=250e6), n)
        f = float(mb.law_freq(LAW, band, fine + frac / 256))
        assert f == pytest.approx(n * 250e6, rel=2e-4)
        assert 0 <= frac <= 255 and 0 <= fine <= 126


REG = {"reg_gdc": 0.65, "reg_fg_hz": 1e3, "reg_ghf": 0.008, "reg_ff_hz": 13e6}


def test_regulator_fit_recovers_its_poles():
    f = np.logspace(0, 9, 181)
    p, err = mb.fit_reg(f, mb.reg_h(REG, f))
    assert err < 0.05
    for k in REG:
        assert p[k] == pytest.approx(REG[k], rel=0.03)


def test_regulator_fit_sees_a_pole_moved_by_two():
    f = np.logspace(0, 9, 181)
    p, _ = mb.fit_reg(f, mb.reg_h(dict(REG, reg_fg_hz=2e3), f))
    assert p["reg_fg_hz"] == pytest.approx(2e3, rel=0.03)


def test_regulator_fit_refuses_garbled_input():
    f = np.logspace(0, 9, 181)
    h = mb.reg_h(REG, f)
    h[5] = np.nan
    with pytest.raises(mb.BenchError):
        mb.fit_reg(f, h)
    with pytest.raises(mb.BenchError):
        mb.fit_reg(f[:5], mb.reg_h(REG, f[:5]))


def test_settle_time_known_answer():
    t = np.linspace(0, 1e-6, 10001)
    v = 0.45 * (1 - np.exp(-t / 50e-9))
    ts = mb.settle_time(t, v, 0.0, final=0.45)
    assert ts == pytest.approx(50e-9 * math.log(100), rel=1e-3)
    with pytest.raises(mb.BenchError):
        mb.settle_time(t, 0.45 * t / t[-1] * 0.5 + 0.1 * (t > 0.99e-6), 0.0, final=0.45)


def test_white_fm_jitter_known_answer():
    f = np.logspace(3, 9, 401)
    f0, sig = 4e9, 0.2e-12
    s = 2 * f0 ** 3 * sig ** 2 / f ** 2
    assert mb.white_fm_cycle_jitter(f, s, f0) == pytest.approx(sig, rel=1e-9)
    with pytest.raises(mb.BenchError):      # flicker, not white FM
        mb.white_fm_cycle_jitter(f, s * 1e7 / f, f0)


def test_phase_noise_of_series_reads_white_tie():
    rng = np.random.default_rng(1)
    T, n = 4e-9, 50000
    sig = 1e-12
    e = np.arange(n) * T + rng.normal(0, sig, n)
    rj = mb.phase_noise_of_series(e, 4e9)
    # white TIE spreads over 0..125 MHz: 10 kHz to 100 MHz holds 80 % of its power
    assert rj == pytest.approx(sig * math.sqrt(0.8), rel=0.05)
    with pytest.raises(mb.BenchError):
        mb.phase_noise_of_series(e[:1000], 4e9)


def test_input_noise_jitter_known_answer_and_refusals():
    f = np.logspace(3, 11, 81)
    g = 5 / (1 + 1j * f / 1e9)
    s = np.full(f.size, 1e-9)                    # 1 nV/sqrt(Hz)
    sig, f3, sv = mb.input_noise_jitter(f, g, s, 70e9)
    assert f3 == pytest.approx(1e9, rel=0.3)
    # one pole at 1 GHz: the output noise over the peak gain integrates to s^2 fc atan(f3 / fc)
    assert sv == pytest.approx(1e-9 * math.sqrt(1e9 * math.atan(f3 / 1e9)), rel=0.05)
    assert sig == pytest.approx(sv / 70e9)
    # an AC-coupled stage (high-pass at 100 MHz, low-pass at 10 GHz): the noise below the coupling's
    # corner is kept out, so the answer is about that of the band from 100 MHz up, not of 10 kHz up
    f = np.logspace(3, 12, 361)
    g = 5 * (1j * f / 1e8) / (1 + 1j * f / 1e8) / (1 + 1j * f / 1e10)
    sig, f3, sv = mb.input_noise_jitter(f, g, np.full(f.size, 1e-9), 70e9)
    assert f3 == pytest.approx(1e10, rel=0.1)
    # |g / 5|^2 = x^2 / (1 + x^2) / (1 + y^2) (x = f / 100 MHz, y = f / 10 GHz), about
    # 1 / (1 + y^2) - 1 / (1 + x^2) with the poles two decades apart
    want = 1e-9 * math.sqrt(1e10 * math.atan(f3 / 1e10) - 1e8 * (math.atan(f3 / 1e8) - math.atan(1e4 / 1e8)))
    assert sv == pytest.approx(want, rel=0.1)
    with pytest.raises(mb.BenchError):
        mb.input_noise_jitter(f, g, s, -1.0)
    with pytest.raises(mb.BenchError):
        mb.input_noise_jitter(f, np.full(f.size, 5.0), s, 70e9)


def test_held_lock_needs_flag_gear_and_no_slip():
    n = 100
    arr = {"t_ref_s": np.arange(n) * 4e-9, "phase_err_s": np.full(n, 1e-12), "lock": np.ones(n),
           "state": np.full(n, 5)}
    assert mb.held_lock(arr, 0.0, 16)
    arr["lock"][50] = 0
    assert not mb.held_lock(arr, 0.0, 16)
    arr["lock"][50] = 1
    arr["phase_err_s"][60] = 1.5e-9
    assert not mb.held_lock(arr, 0.0, 16)


def _staircase(weights, f0=3.9e9, unit=1.5e6):
    """f over the model bench's fine codes for a binary DAC with bit weights `weights` (in LSB)."""
    codes = list(range(0, 128, 16)) + [127]
    return {c: f0 + unit * sum(w for k, w in enumerate(weights) if c >> k & 1) for c in codes}


def test_fine_step_of_an_even_dac_is_one():
    assert mb.fine_step_min(_staircase([1, 2, 4, 8, 16, 32, 64])) == pytest.approx(1.0, abs=1e-9)


def test_fine_step_sees_a_halved_bit_and_a_dac_that_steps_back():
    # bit 4 at half weight: 16 -> 32 and 48 -> 64 are even, 0 -> 16 and 32 -> 48 half a step (in
    # units of the mean step, which shrinks too: 8 / (119 / 127))
    half = mb.fine_step_min(_staircase([1, 2, 4, 8, 8, 32, 64]))
    assert half == pytest.approx((8 / 16) / (119 / 127), rel=1e-9)
    # the MSB at bit 5's weight: 48 -> 64 goes from 48 to 32 LSB, a step of -1 over a mean of 95 / 127
    back = mb.fine_step_min(_staircase([1, 2, 4, 8, 16, 32, 32]))
    assert back == pytest.approx((-16 / 16) / (95 / 127), rel=1e-9)
    assert back < 0 < half


def test_fine_step_does_not_depend_on_the_table_order():
    st = _staircase([1, 2, 4, 8, 16, 32, 32])
    rev = dict(reversed(list(st.items())))
    assert mb.fine_step_min(rev) == mb.fine_step_min(st)


def test_fine_step_refuses_garbled_input():
    good = _staircase([1, 2, 4, 8, 16, 32, 64])
    for bad in ({k: v for k, v in good.items() if k != 127},               # no top end
                {k: v for k, v in good.items() if k in (0, 127)},           # two codes
                {**good, 64: float("nan")}, {**good, 16: -1.0},             # not a positive number
                {k: good[127 - k] if k in (0, 127) else v for k, v in good.items()},  # ends fall
                None, {"a": 1.0, "b": 2.0, "c": 3.0}):
        with pytest.raises(mb.BenchError):
            mb.fine_step_min(bad)
