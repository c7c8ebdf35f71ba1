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


def test_aitken_end_reads_an_exponential_settling():
    v_end, a, r = 0.4484, 3e-3, 0.55
    m = [v_end + a * r ** k for k in range(3)]
    end, ratio = mb.aitken_end(*m)
    assert end == pytest.approx(v_end, abs=1e-12)
    assert ratio == pytest.approx(r, rel=1e-9)
    # from below as well
    end, _ = mb.aitken_end(*[v_end - a * r ** k for k in range(3)])
    assert end == pytest.approx(v_end, abs=1e-12)


def test_aitken_end_refuses_what_is_not_a_settling():
    assert mb.aitken_end(0.1, 0.2, 0.4) is None        # growing
    assert mb.aitken_end(0.1, 0.2, 0.1) is None        # turning back
    assert mb.aitken_end(0.1, 0.1, 0.1) is None        # flat: nothing to extrapolate
    assert mb.aitken_end(0.0, 1.0, 1.95) is None       # ratio 0.95: too slow to trust
    with pytest.raises(mb.BenchError):
        mb.aitken_end(0.1, float("nan"), 0.2)


def test_state_with_sets_only_the_named_nodes(tmp_path):
    src = tmp_path / "a.ic"
    src.write_text("* state\n.ic v(vdd) = 0.7\n.ic v(vreg) = 0.4501\n.ic v(xreg.g) = 0.61\n.ic v(p0) = 0.2\n")
    out = mb.state_with(src, tmp_path / "b.ic", {"vreg": 0.448395, "xreg.g": 0.60998}).read_text()
    assert ".ic v(vreg) = 0.448395" in out and ".ic v(xreg.g) = 0.60998" in out
    assert ".ic v(vdd) = 0.7" in out and ".ic v(p0) = 0.2" in out and "0.4501" not in out
    assert mb.state_value(tmp_path / "b.ic", "xreg.g") == pytest.approx(0.60998)
    src.write_text(".ic v(vdd) = 0.7\n")
    with pytest.raises(mb.BenchError):
        mb.state_with(src, tmp_path / "c.ic", {"vreg": 0.4})
    with pytest.raises(mb.BenchError):
        mb.state_value(src, "vreg")
    src.write_text(".ic v(vreg) = 0.4\n.ic v(vreg) = 0.41\n")
    with pytest.raises(mb.BenchError):
        mb.state_with(src, tmp_path / "c.ic", {"vreg": 0.4})


def _ring_wave(T=0.7e-9, t_end=20e-9, dt=5e-12, mean=0.4484, ripple=0.5e-3, slope=0.0):
    t = np.arange(0, t_end, dt)
    loc = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * t / T + 0.3))
    vreg = mean + slope * t + ripple * np.sin(2 * np.pi * t / T + 1.1)
    return {"time": t, "v(loc0)": loc, "v(vdd)": np.full(t.size, 0.7), "v(vreg)": vreg}


def test_whole_cycle_mean_averages_the_ring_ripple_out():
    d = _ring_wave()
    m = mb.whole_cycle_mean(d, "v(vreg)", 20e-9, 2.1e-9, "test")
    assert m == pytest.approx(0.4484, abs=2e-6)        # the 0.5 mV ripple at the ring's period is gone
    # a drift shows: two means 10 ns apart differ by the slope times 10 ns
    d = _ring_wave(ripple=0.0, slope=5e3)               # 5 kV/s = 50 uV in 10 ns
    m2 = mb.whole_cycle_mean(d, "v(vreg)", 19e-9, 2.1e-9, "test")
    m1 = mb.whole_cycle_mean(d, "v(vreg)", 9e-9, 2.1e-9, "test")
    assert m2 - m1 == pytest.approx(50e-6, rel=0.1)
    with pytest.raises(mb.BenchError):                  # fewer than three cycles before t_end
        mb.whole_cycle_mean(d, "v(vreg)", 1.0e-9, 2.1e-9, "test")


def test_plan_codes_first_settle():
    period = lambda code: 250e-12                       # noqa: E731
    steps, end = mb.plan_codes([(1, 0), (1, 16)], period, first_settle=None, cycles=8)
    assert steps[0][2] - steps[0][0] == pytest.approx(max(mb.SETTLE_MIN, mb.SETTLE_CYCLES * 250e-12))
    assert steps[0][3] - steps[0][2] == pytest.approx(8 * 250e-12 + mb.WINDOW_ROOM * 250e-12)
    steps, _ = mb.plan_codes([(1, 0), (1, 16)], period, first_settle=5e-9)
    assert steps[0][2] == pytest.approx(5e-9)
    assert steps[1][2] - steps[1][0] == pytest.approx(max(mb.SETTLE_MIN, mb.SETTLE_CYCLES * 250e-12))


LOG = """VCD info
ERROR: model/pll_rnm_core.sv:378: assertion lock_window failed (1 so far) at t = 8912.0000 ns: 3 of 64 phase errors over 20 ps
ERROR: model/pll_rnm_core.sv:378: assertion lock_window failed (2 so far) at t = 9640.5000 ns: 5 of 64 phase errors over 20 ps
done = 1
"""


def test_assertion_failures_read_name_and_time():
    got = mb.assertion_failures(LOG)
    assert [n for n, _ in got] == ["lock_window", "lock_window"]
    assert got[0][1] == pytest.approx(8.912e-6) and got[1][1] == pytest.approx(9.6405e-6)


def test_supply_asserts_take_lock_window_after_the_disturbance_only():
    assert mb.supply_asserts(LOG, 2, 7e-6) == pytest.approx([8.912e-6, 9.6405e-6])
    assert mb.supply_asserts("done = 1\n", 0, 7e-6) == []
    with pytest.raises(mb.BenchError):                  # one before t_from: a cold start that claimed lock
        mb.supply_asserts(LOG, 2, 9e-6)
    with pytest.raises(mb.BenchError):                  # another assertion: a failed run
        mb.supply_asserts(LOG.replace("lock_window failed (2", "seq_transition failed (2"), 2, 7e-6)
    with pytest.raises(mb.BenchError):                  # a count its lines do not match
        mb.supply_asserts(LOG, 3, 7e-6)


def test_ripple_transfer_reads_the_gain_through_the_start_transient():
    f, tau, t0 = 100e6, 8e-9, 50e-9
    t = np.arange(t0, t0 + 20e-9, 5e-12)
    x = t - t0
    v_in = 0.7 + 10e-3 * np.sin(2 * np.pi * f * x)
    g, ph = 0.003, -1.3
    # the steady answer, its pole's start transient (cancelling it at t0), a slow drift and an offset
    v_out = 0.448 + g * 10e-3 * np.sin(2 * np.pi * f * x + ph) - g * 10e-3 * np.sin(ph) * np.exp(-x / tau) + 2e3 * x * 1e-6
    assert mb.ripple_transfer(t, v_out, v_in, t0, f, tau) == pytest.approx(g, rel=1e-6)
    # twice the gain reads twice; without the pole's term the same 2 cycles read it wrong
    assert mb.ripple_transfer(t, 2 * (v_out - 0.448), v_in, t0, f, tau) == pytest.approx(2 * g, rel=1e-6)
    assert abs(mb.ripple_transfer(t, v_out, v_in, t0, f, 1e-15) / g - 1) > 0.01


def test_ripple_transfer_refuses_short_or_garbled_input():
    t = np.arange(0, 5e-9, 5e-12)
    v = np.sin(2 * np.pi * 100e6 * t)
    with pytest.raises(mb.BenchError):                  # half a cycle
        mb.ripple_transfer(t, v, v, 0.0, 100e6, 8e-9)
    t = np.arange(0, 20e-9, 5e-12)
    v = np.sin(2 * np.pi * 100e6 * t)
    bad = v.copy()
    bad[3] = np.nan
    with pytest.raises(mb.BenchError):
        mb.ripple_transfer(t, bad, v, 0.0, 100e6, 8e-9)
    with pytest.raises(mb.BenchError):
        mb.ripple_transfer(t, v, v, 0.0, 100e6, -1.0)
    with pytest.raises(mb.BenchError):                  # no sine on the input
        mb.ripple_transfer(t, v, np.zeros_like(t), 0.0, 100e6, 8e-9)


def test_replayed_step_holds_the_decisions_and_the_phase_given(tmp_path):
    """replayed_step: the logic drives the codes the forced decisions give (tests/cases' tt parameters,
    preset {49, 28}, 0.24 LSB below 4 GHz), the model's phase over the four compares before the step lands on the errors
    given, and moves with them; a code the decisions can't give is refused."""
    import shutil
    import sys
    if shutil.which("iverilog") is None:
        pytest.skip("needs Icarus")
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import loop
    from model import rnm
    params = rnm.read_params(Path(__file__).resolve().parent / "cases/model_params_tt.txt")
    params["dco_kv_per_v"] = 0.0             # vdd held, as in the loop bench: the regulator's start plays no part
    ups = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 1]
    codes = loop.pi_codes(28, 0, 64, ups)[:15]
    target = np.linspace(1e-12, -2e-12, 15)
    e = mb.replayed_step(params, 49, 28, 0, 0.0, ups, codes, target, 4, folder=tmp_path / "a")
    assert len(e) == 19 and np.mean(e[11:15]) == pytest.approx(np.mean(target[11:]), abs=0.05e-12)
    e2 = mb.replayed_step(params, 49, 28, 0, 20e-12, ups, codes, target + 3e-12, 4, folder=tmp_path / "b")
    assert np.mean(e2[11:15] - e[11:15]) == pytest.approx(3e-12, abs=0.05e-12)
    assert e2[15] - e[15] == pytest.approx(3e-12 - 20e-12, abs=0.5e-12)     # the step after compare 15
    bad = list(codes)
    bad[9] += 1
    with pytest.raises(mb.BenchError):
        mb.replayed_step(params, 49, 28, 0, 0.0, ups, bad, target, 4, folder=tmp_path / "c")
    with pytest.raises(mb.BenchError):
        mb.replayed_step(params, 49, 28, 0, 0.0, ups[:3], codes[:3], target[:3], 4, folder=tmp_path / "d")
