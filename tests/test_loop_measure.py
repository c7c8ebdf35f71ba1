"""Tests of the loop bench's own measurements (benches/loop.py): phase error and slips."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

T = 4e-9
REF = 1e-9 + T * np.arange(20)


def test_phase_error_sign_and_size():
    late = loop.phase_errors(REF, REF + 5e-12)
    early = loop.phase_errors(REF, REF - 7e-12)
    assert np.allclose(late, 5e-12, atol=1e-16)       # fb late reads positive
    assert np.allclose(early, -7e-12, atol=1e-16)     # and early negative, at its own size


def test_phase_error_takes_the_nearest_edge_either_side():
    fb = REF + np.where(np.arange(20) % 2, 3e-12, -3e-12)
    assert np.allclose(loop.phase_errors(REF, fb), np.where(np.arange(20) % 2, 3e-12, -3e-12), atol=1e-16)


def test_no_slip_when_fb_straddles_ref():
    fb = REF + np.where(np.arange(20) % 2, 1e-12, -1e-12)
    assert loop.slips(REF, fb) == 0


def test_a_missing_and_an_extra_edge_are_slips():
    missing = np.delete(REF + 2e-12, 7)
    extra = np.sort(np.append(REF + 2e-12, REF[11] + T / 4))
    assert loop.slips(REF, missing) == 1
    assert loop.slips(REF, extra) == 1


def test_empty_input_fails():
    with pytest.raises(ValueError):
        loop.phase_errors(REF, np.array([]))
    with pytest.raises(ValueError):
        loop.slips(np.array([]), REF)


# --- the divider's count in each fb cycle ---------------------------------------------------------

CLK = 1e-9 + 250e-12 * np.arange(16 * 12 + 4) - 10e-12   # 4 GHz, starting just before the first fb edge
FB = 1e-9 + T * np.arange(12)


def test_count_reads_sixteen_in_every_cycle():
    cnt = loop.counts_per_cycle(FB, CLK)
    assert len(cnt) == 11 and np.all(cnt == 16)


def test_count_sees_a_missing_and_an_extra_clock_edge():
    cnt = loop.counts_per_cycle(FB, np.delete(CLK, 40))
    assert sorted(cnt.tolist()).count(15) == 1 and cnt.sum() == 16 * 11 - 1
    every_other = FB[::2]                                       # fb at half the rate: 32 a cycle
    assert np.all(loop.counts_per_cycle(every_other, CLK) == 32)


def test_count_fails_when_the_clock_does_not_span_fb():
    with pytest.raises(ValueError):
        loop.counts_per_cycle(FB, CLK[CLK > 2e-9])
    with pytest.raises(ValueError):
        loop.counts_per_cycle(FB[:1], CLK)
    with pytest.raises(ValueError):
        loop.counts_per_cycle(FB[::-1], CLK)


# --- the sign of the correction ------------------------------------------------------------------

def bang_bang(kp, drift, sign=1, n=12, start=(3e-12,), latency=1):
    """Phase errors of a bang-bang loop: the decision at edge k sets the code at edge k + latency,
    which moves the fb cycle ending at edge k + latency + 1 by -sign * kp, on top of a drift."""
    e = list(start)
    for k in range(len(e) - 1, n - 1):
        j = k - latency
        e.append(e[-1] + drift - (sign * kp * np.sign(e[j]) if j >= 0 else 0))
    return np.array(e)


def test_correction_reads_minus_kp_for_a_loop_that_corrects():
    kp = 12e-12
    for drift in (1e-12, -2e-12):
        c = loop.correction(bang_bang(kp, drift))
        assert c == pytest.approx(-kp, rel=1e-9)


def test_correction_reads_plus_kp_for_a_swapped_sign():
    kp = 12e-12
    # a wrong sign runs away from any start; from these two it still decides both ways for 8 cycles
    e = bang_bang(kp, 0.5e-12, sign=-1, n=8, start=(3e-12, -4e-12))
    assert (e > 0).any() and (e < 0).any()
    assert loop.correction(e) == pytest.approx(kp, rel=1e-9)


def test_correction_counts_the_latency():
    # with no latency in the loop, reading it with one cycle of latency gives another figure
    kp = 12e-12
    e = bang_bang(kp, 1e-12, latency=0, n=12)
    assert loop.correction(e, latency=0) == pytest.approx(-kp, rel=1e-9)
    assert loop.correction(e, latency=1) != pytest.approx(-kp, rel=0.1)


def test_correction_reads_the_detectors_own_decisions():
    kp = 12e-12
    e = bang_bang(kp, 1e-12)
    ups = (e > 0).astype(int)
    # the same loop seen through a detector balanced early by more than its swing: every error below 0, the sign of e
    # says nothing, the decisions still give -Kp
    shifted = e - (e.max() + 5e-12)
    assert (shifted < 0).all()
    with pytest.raises(ValueError):
        loop.correction(shifted)
    assert loop.correction(shifted, ups=ups) == pytest.approx(-kp, rel=1e-9)
    # decisions swapped: the sign swaps
    assert loop.correction(shifted, ups=1 - ups) == pytest.approx(kp, rel=1e-9)
    with pytest.raises(ValueError):
        loop.correction(shifted, ups=np.full(len(e), 1))          # one kind only
    with pytest.raises(ValueError):
        loop.correction(shifted, ups=ups[:-1])                    # one short
    with pytest.raises(ValueError):
        loop.correction(shifted, ups=np.where(ups == 1, -1, 0))   # an undecided level


def test_correction_undecided_and_garbled_inputs_fail():
    with pytest.raises(ValueError):
        loop.correction(np.full(10, 2e-12))          # only late decisions
    with pytest.raises(ValueError):
        loop.correction(np.array([1e-12, -1e-12]))
    with pytest.raises(ValueError):
        loop.correction(np.array([1e-12, np.nan, -1e-12, 2e-12, -3e-12]))


# --- the step response ---------------------------------------------------------------------------

def test_step_response_of_a_known_decay():
    pre = np.full(9, 1e-12)
    post = 1e-12 - 20e-12 * 0.8 ** np.arange(32)
    rel, half, tail = loop.step_response(np.concatenate([pre, post]), 9, 20e-12)
    assert rel[9] == pytest.approx(-1.0) and rel[0] == pytest.approx(0.0)
    assert half == 4                                  # 0.8^4 = 0.41 is the first within half a step
    assert tail == pytest.approx(-np.mean(0.8 ** np.arange(24, 32)), rel=1e-9)


def test_step_response_refuses_a_step_of_the_wrong_sign_or_none():
    pre = np.zeros(9)
    post = 20e-12 * 0.8 ** np.arange(32)             # the error rose: the step went the other way
    with pytest.raises(ValueError):
        loop.step_response(np.concatenate([pre, post]), 9, 20e-12)
    with pytest.raises(ValueError):
        loop.step_response(np.concatenate([pre, -post]), 9, 0.0)
    with pytest.raises(ValueError):
        loop.step_response(np.zeros(5), 9, 20e-12)


# --- the logic's reset values, read from its source -------------------------------------------------

def test_reset_value_read_from_the_rtl():
    assert loop.rtl_reset_value("D_KP_LO") == 3
    assert loop.rtl_reset_value("D_HI_LEN") == 128 and loop.rtl_reset_value("D_KI_LO") == 3
    assert loop.KP_LO == pytest.approx(0.375)


def test_reset_value_missing_fails(tmp_path):
    f = tmp_path / "x.sv"
    f.write_text("localparam logic [7:0] D_KP_LO = 8'h03;\n")
    with pytest.raises(loop.BenchError):
        loop.rtl_reset_value("D_KP_HI", f)
    f.write_text("localparam logic [7:0] D_KP_LO = three;\n")
    with pytest.raises(loop.BenchError):
        loop.rtl_reset_value("D_KP_LO", f)


# --- the split's top level and start state -----------------------------------------------------------

def test_split_top_renames_the_behavioural_blocks_only(tmp_path):
    text = loop.split_top(tmp_path).read_text()
    inst = {l.split()[0]: l.split()[-1] for l in text.split("\n") if l.lower().startswith("x")}
    assert inst["xdco"] == "dco_beh" and inst["xdivn"] == "divn_beh" and inst["xdum1"] == "obuf_beh"
    assert inst["xrefrx"] == "refrx" and inst["xbbpd"] == "bbpd" and inst["xbb0"] == "buf_beh"
    assert ".subckt pll_top_split " in text and ".ends pll_top_split" in text


def test_split_state_keeps_the_transistor_nodes_only(tmp_path):
    case = Path(__file__).resolve().parent / "cases/split_state.ic"
    kept = loop.split_state(tmp_path, case).read_text()
    names = {l.split()[1].split("=")[0] for l in kept.split("\n") if l.startswith(".ic")}
    assert names == {"v(vdd)", "v(ref)", "v(xtop.xbbpd.a)", "v(xtop.b3)", "v(xtop.rstb)", "v(xtop.xbb3.an)"}


def test_split_state_of_nothing_fails(tmp_path):
    f = tmp_path / "empty.ic"
    f.write_text(".ic v(xtop.xdco.n1)=0.3\n")
    with pytest.raises(loop.BenchError):
        loop.split_state(tmp_path, f)



# --- R12: a locked window; R13: the preset's fraction; loop.step_err_pct -----------------------------

def test_lock_window_needs_both_decisions_and_a_count_near_half():
    e = np.array([1, 2, -1, -2, 1, 2, -1, -2]) * 1e-12
    ok = loop.lock_window(e, [1, 1, 0, 0, 1, 1, 0, 0], 0, 2e-12)
    assert ok["ok"] and ok["n_up"] == 4 and ok["up_lo"] == pytest.approx(2.5) and ok["up_hi"] == pytest.approx(5.5)
    slewing = loop.lock_window(e, [0] * 8, 0, 2e-12)            # fb early in every cycle: slewing
    assert not slewing["ok"] and not slewing["both"]
    assert not loop.lock_window(e, [1, 1, 1, 1, 1, 1, 1, 0], 0, 2e-12)["ok"]   # 7 of 8: outside 3..5
    assert not loop.lock_window(e, [1, 1, 0, 0, 1, 1, 0, 0], 1, 2e-12)["ok"]   # a slip
    assert not loop.lock_window(e * 4, [1, 1, 0, 0, 1, 1, 0, 0], 0, 2e-12)["ok"]   # 12 ps pp > 3 x 2


def test_lock_window_scales_the_detectors_band_to_64():
    w = loop.lock_window(np.zeros(64), [1] * 20 + [0] * 44, 0, 1e-12)
    assert w["up_lo"] == pytest.approx(20) and w["up_hi"] == pytest.approx(44) and w["ok"]
    assert not loop.lock_window(np.zeros(64), [1] * 19 + [0] * 45, 0, 1e-12)["ok"]


def test_up_decisions_read_the_latch_and_refuse_an_undecided_level():
    t = np.linspace(0, 10 * T, 2001)
    ref = T * np.arange(1, 9)
    level = np.where((t // T) % 2 == 1, 0.7, 0.0)                 # high in odd periods
    assert loop.up_decisions(t, level, ref, 0.7).tolist() == [1, 0, 1, 0, 1, 0, 1, 0]
    with pytest.raises(ValueError):
        loop.up_decisions(t, np.full_like(t, 0.35), ref, 0.7)
    with pytest.raises(ValueError):
        loop.up_decisions(t, level, ref + 5 * T, 0.7)


def test_preset_fraction_known_answers_and_bad_inputs():
    assert loop.preset_fraction(30, 4.0e9 - 0.25 * 1.6e6, 1.6e6, 4.0e9) == (30, 64)
    assert loop.preset_fraction(30, 4.0e9 + 0.25 * 1.6e6, 1.6e6, 4.0e9) == (29, 192)   # above: one code down
    with pytest.raises(ValueError):
        loop.preset_fraction(30, 4.0e9, -1.6e6, 4.0e9)                                 # swapped LSB sign
    with pytest.raises(ValueError):
        loop.preset_fraction(127, 4.0e9 - 2e6, 1.6e6, 4.0e9)                           # past the top code
    with pytest.raises(ValueError):
        loop.preset_fraction(30, float("nan"), 1.6e6, 4.0e9)


def test_linear_step_slews_at_kp_and_comes_back():
    t_lsb, kp, ki = 1.58e-12, 0.375, 3 / 256
    e = loop.linear_step(20e-12, t_lsb, kp, ki, 8, 32)
    assert len(e) == 41 and np.ptp(e[:9]) < 3 * loop.limit_cycle_pp(1.58e6)
    assert e[9] - e[8] == pytest.approx(-20e-12, abs=2 * kp * t_lsb)
    slope = np.polyfit(np.arange(6), e[11:17], 1)[0]
    assert slope == pytest.approx(kp * t_lsb, rel=0.35)          # pulled back at about Kp x LSB a cycle
    assert e[-1] > e[9] + 15e-12                                    # and most of the way back in 32 cycles


def _linear_response(kp, ki, latency=loop.LATENCY_CYCLES, size=20e-12, t_lsb=1.58e-12, n_pre=14, n_post=17):
    step = loop.linear_step(size, t_lsb, kp, ki, n_pre, n_post, latency)
    twin = loop.linear_step(0.0, t_lsb, kp, ki, n_pre, n_post, latency)
    return ((step - twin) / size)[n_pre + 1:]


def test_step_err_pct_known_answer_over_the_own_correction():
    r = -0.9 ** np.arange(16)
    own = np.sum(1 + r.reshape(4, 4).mean(1))
    assert loop.step_err_pct(r, r) == pytest.approx(0.0)
    assert loop.step_err_pct(r, -np.ones(16)) == pytest.approx(100.0)            # no loop at all
    assert loop.step_err_pct(r, -1 + 2 * (1 + r)) == pytest.approx(100.0)        # twice the correction
    assert loop.step_err_pct(r, -1 + 0.5 * (1 + r)) == pytest.approx(50.0)       # half
    assert loop.step_err_pct(r, -1 + 1.1 * (1 + r)) == pytest.approx(10.0)       # 10 % too strong
    assert loop.step_err_pct(r + 0.05, r) == pytest.approx(100 * 4 * 0.05 / (own + 4 * 0.05))
    dither = r + np.tile([0.1, 0.1, -0.1, -0.1], 4)                             # the dither averages out
    assert loop.step_err_pct(dither, r) == pytest.approx(0.0, abs=1e-12)


def test_step_err_pct_catches_the_linear_loops_faults():
    kp, ki = 0.375, 3 / 256
    r = _linear_response(kp, ki)
    assert loop.step_err_pct(r, r) < 2
    assert loop.step_err_pct(r, _linear_response(2 * kp, 2 * ki)) > 20
    assert loop.step_err_pct(r, _linear_response(kp / 2, ki / 2)) > 20
    assert loop.step_err_pct(r, _linear_response(0.0, 0.0)) > 20
    assert loop.step_err_pct(r, _linear_response(kp, ki, latency=loop.LATENCY_CYCLES + 1)) > 20
    assert 5 < loop.step_err_pct(r, -1 + 1.1 * (1 + r)) < 15


def test_step_err_pct_garbled_input_fails():
    with pytest.raises(ValueError):
        loop.step_err_pct(np.array([-1.0, np.nan, 0, 0]), np.zeros(4))
    with pytest.raises(ValueError):
        loop.step_err_pct(np.zeros(3), np.zeros(3))
    with pytest.raises(ValueError):
        loop.step_err_pct(np.zeros((4, 4)), np.zeros(16))
    with pytest.raises(ValueError):
        loop.step_err_pct(np.zeros(16), np.zeros(12))                       # unequal lengths
    with pytest.raises(ValueError):
        loop.step_err_pct(-np.ones(16), -np.ones(16))                       # nothing pulled back


# ---- R13's preset check and the model's law scale (R17: the calibration is the model's) ----------

def test_preset_settled_known_answer_and_sign():
    lsb = 1.58e6
    limit = loop.KI_LO * lsb                       # Hz a cycle
    cycles = loop.PRESET_WIN / loop.T
    drift, ok = loop.preset_settled(4.0e9, 4.0e9 + 0.5 * limit * cycles, lsb)
    assert drift == pytest.approx(0.5 * limit) and ok
    drift, ok = loop.preset_settled(4.0e9, 4.0e9 - 2.0 * limit * cycles, lsb)   # falling: sign kept
    assert drift == pytest.approx(-2.0 * limit) and not ok
    # a factor of 2 in the window would pass the second; the window is the bench's own
    _, ok = loop.preset_settled(4.0e9, 4.0e9 + 1.5 * limit * cycles, lsb)
    assert not ok


@pytest.mark.parametrize("bad", [(float("nan"), 4e9, 1e6), (4e9, 4e9, 0.0), (4e9, 4e9, -1e6)])
def test_preset_settled_bad_input_fails(bad):
    with pytest.raises(ValueError):
        loop.preset_settled(*bad)


def test_scaled_law_moves_frequency_by_k():
    params = {"dco_p0_s": 100e-12, "dco_p1_s": 5e-12, "dco_p2_s": 1e-14, "dco_rf": 0.01, "other": 3.0}
    out = loop.scaled_law(params, 1.25)
    for name in ("dco_p0_s", "dco_p1_s", "dco_p2_s"):
        assert out[name] == pytest.approx(params[name] / 1.25)
    assert out["dco_rf"] == params["dco_rf"] and out["other"] == params["other"]
    assert params["dco_p0_s"] == 100e-12            # the input is not changed
    with pytest.raises(ValueError):
        loop.scaled_law(params, 0.0)


def test_next_hold_interpolates_within_reach_and_moves_outside_it():
    lsb, x, nxt = loop.next_hold(80, 4.0e9 - 0.4e6, 4.0e9 + 1.2e6, 4.0e9)        # 0.25 of a 1.6 MHz code up
    assert lsb == pytest.approx(1.6e6) and x == pytest.approx(80.25) and nxt is None
    lsb, x, nxt = loop.next_hold(114, 4.0671e9, 4.0671e9 + 3.4e6, 4.0e9)          # 19.7 codes too fast
    assert x == pytest.approx(114 - 67.1 / 3.4) and nxt == 94
    _, x, nxt = loop.next_hold(30, 4.0e9 - 3.2e6, 4.0e9 - 1.6e6, 4.0e9)           # 2 codes up: outside
    assert x == pytest.approx(32.0) and nxt == 32
    _, x, nxt = loop.next_hold(74, 4.0e9 + 1.313e6, 4.0e9 + 2.845e6, 4.0e9)       # 0.86 codes down: outside
    assert x == pytest.approx(74 - 1.313 / 1.532) and nxt == 73
    _, x, nxt = loop.next_hold(30, 4.0e9 + 0.1e6, 4.0e9 + 1.7e6, 4.0e9)           # just below c: outside
    assert nxt == 29
    _, x, nxt = loop.next_hold(30, 4.0e9 - 1.5e6, 4.0e9 + 0.1e6, 4.0e9)           # just below c + 1: within
    assert x == pytest.approx(30 + 1.5 / 1.6) and nxt is None
    _, _, nxt = loop.next_hold(5, 3.8e9, 3.8e9 + 1e6, 4.0e9)                      # 200 codes up: past the top
    assert nxt == 126


@pytest.mark.parametrize("bad", [(80, 4.0e9 + 1.2e6, 4.0e9 - 0.4e6, 4.0e9),          # the two codes swapped
                                 (80, 4.0e9, 4.0e9, 4.0e9), (80, float("nan"), 4.0e9, 4.0e9)])
def test_next_hold_bad_input_fails(bad):
    with pytest.raises(ValueError):
        loop.next_hold(*bad)


def test_local_law_meets_the_frequency_and_the_lsb():
    mb = loop.model_bench()
    params = {"dco_p0_s": 72e-12, "dco_p1_s": 4.0e-12, "dco_p2_s": 2e-14, "dco_rf": 0.045}
    band, fine = 40, 70
    f0 = float(mb.law_freq(params, band, fine))
    lsb0 = float(mb.law_freq(params, band, fine + 1) - f0)
    for ratio in (1.5, 0.6):                                           # a steeper and a shallower DAC
        out = loop.local_law(mb, params, band, fine, 1.01 * f0, ratio * lsb0)
        assert float(mb.law_freq(out, band, fine)) == pytest.approx(1.01 * f0, rel=1e-6)
        got = float(mb.law_freq(out, band, fine + 1) - mb.law_freq(out, band, fine))
        assert got == pytest.approx(ratio * lsb0, rel=2e-4)
    with pytest.raises(ValueError):
        loop.local_law(mb, params, band, fine, f0, -lsb0)
    with pytest.raises(ValueError):
        loop.local_law(mb, params, band, 127, f0, lsb0)


def _trace(v_inf, amp, tau, t_end=300e-9, ripple=0.2e-3):
    t = np.arange(0.0, t_end, 1.25e-12 * 20)
    return t, v_inf + amp * np.exp(-t / tau) + ripple * np.sin(2 * np.pi * 4e9 * t)


@pytest.mark.parametrize("amp", [2e-3, -2e-3])                    # a rising and a falling creep
def test_fit_creep_known_pole_and_its_residual(amp):
    t, v = _trace(0.45, amp, 50e-9)
    v_inf, tau, res = loop.fit_creep(t, v, 200e-9)
    assert v_inf == pytest.approx(0.45, abs=2e-6)
    assert tau == pytest.approx(50e-9, rel=0.03)
    assert res == pytest.approx(-amp * np.exp(-4), rel=0.05)      # 4 time constants after the start


def test_fit_creep_of_a_flat_trace_leaves_nothing():
    t, v = _trace(0.41, 0.0, 50e-9)
    v_inf, _, res = loop.fit_creep(t, v, 300e-9)
    assert v_inf == pytest.approx(0.41, abs=2e-6) and abs(res) < 1e-6


def test_fit_creep_refuses_an_unresolved_drift_and_garbled_input():
    t = np.arange(0.0, 300e-9, 25e-12)
    with pytest.raises(ValueError):
        loop.fit_creep(t, 0.45 + 2e-3 * t / 300e-9, 300e-9)          # a ramp: no pole within the window
    with pytest.raises(ValueError):
        loop.fit_creep(t[:100], np.full(100, 0.45), 1e-9)             # 2.5 ns: too short to fit
    bad = np.full_like(t, 0.45)
    bad[7] = np.nan
    with pytest.raises(ValueError):
        loop.fit_creep(t, bad, 300e-9)


def test_creep_trace_joins_runs_end_to_end():
    a = (np.array([0.0, 50e-9, 160e-9]), np.array([1.0, 2.0, 3.0]))
    b = (np.array([0.0, 140e-9]), np.array([4.0, 5.0]))
    t, v, t_end = loop.creep_trace([a, b])
    assert t.tolist() == pytest.approx([50e-9, 160e-9, 160e-9, 300e-9]) and v.tolist() == [2.0, 3.0, 4.0, 5.0]
    assert t_end == pytest.approx(300e-9)


def test_step_response_mean_before_the_step_skips_the_start_transient():
    pre = np.concatenate([[-9e-12, -4e-12, -1.6e-12, -0.1e-12], np.full(16, 1e-12)])
    post = 1e-12 - 20e-12 * 0.8 ** np.arange(32)
    e = np.concatenate([pre, post])
    rel, _, _ = loop.step_response(e, 20, 20e-12, pre_from=4)
    assert rel[20] == pytest.approx(-1.0) and rel[10] == pytest.approx(0.0)
    rel_all, _, _ = loop.step_response(e, 20, 20e-12)                  # the transient in the mean moves it
    assert rel_all[20] - rel[20] == pytest.approx((1e-12 - np.mean(pre)) / 20e-12)
    with pytest.raises(ValueError):
        loop.step_response(e, 20, 20e-12, pre_from=19)                   # one cycle left before the step


def test_shift_halves_split_each_shift_at_trough_and_crest():
    T = loop.T
    out = loop.shift_halves([(10e-9, 128e-12), (50e-9, -20e-12)])
    assert out[0] == pytest.approx((10e-9, 64e-12))
    assert out[1] == pytest.approx((10e-9 + T / 2 + 64e-12, 64e-12))      # the crest, after the first half
    assert out[2] == pytest.approx((50e-9, -10e-12))
    assert out[3] == pytest.approx((50e-9 + T / 2 - 10e-12, -10e-12))     # a negative shift keeps its sign
    assert sum(d for _, d in out) == pytest.approx(108e-12)               # the whole delay is kept
    assert loop.shift_halves([]) == []


def test_ref_source_carries_both_halves():
    src = loop.ref_source([(10e-9, 100e-12)])
    assert src.count("tanh") == 2 and "5e-11" in src


def test_up_levels_list_an_undecided_compare_that_up_decisions_refuses():
    t = np.linspace(0, 10 * T, 2001)
    ref = T * np.arange(1, 9)
    level = np.where((t // T) % 2 == 1, 0.7, 0.0)
    # the fourth compare's sampling point (ref + T/2 - 50 ps) held at 0.35 vdd: not a valid logic level
    k = 3
    mid = (t > ref[k] + T / 4) & (t < ref[k] + 3 * T / 4)
    level = np.where(mid, 0.35 * 0.7, level)
    assert loop.up_levels(t, level, ref, 0.7).tolist() == [1, 0, 1, -1, 1, 0, 1, 0]
    with pytest.raises(ValueError):
        loop.up_decisions(t, level, ref, 0.7)
    # a window that leaves the undecided compare out is judged
    assert loop.up_decisions(t, level, ref[4:], 0.7).tolist() == [1, 0, 1, 0]
    with pytest.raises(ValueError):
        loop.up_levels(t, level, ref + 5 * T, 0.7)


@pytest.mark.parametrize("share, expect", [(0.25, 0), (0.29, 0), (0.31, -1), (0.35, -1), (0.5, -1), (0.65, -1),
                                           (0.69, -1), (0.71, 1), (0.75, 1)])
def test_up_levels_band_is_the_logics_valid_levels(share, expect):
    t = np.linspace(0, 10 * T, 2001)
    ref = T * np.arange(1, 5)
    vdd = 0.665
    print(f"up at {share} vdd where the logic samples it reads {expect}")
    assert loop.up_levels(t, np.full_like(t, share * vdd), ref, vdd).tolist() == [expect] * 4
    if expect < 0:
        with pytest.raises(ValueError):
            loop.up_decisions(t, np.full_like(t, share * vdd), ref, vdd)
    else:
        assert loop.up_decisions(t, np.full_like(t, share * vdd), ref, vdd).tolist() == [expect] * 4


# --- planning the preset (run ends, start, hold) ----------------------------------------------

def _line_period(f_lo=1.5e9, f_hi=8.5e9, per_band=127 / 1.3):
    """A period model as model.period_model builds it: 1/f linear in the switched capacitance."""
    tb, tt = 1 / f_lo, 1 / f_hi
    xmax = 63 * per_band + 127

    def period(code):
        return tt + (tb - tt) * ((63 - code[0]) * per_band + (127 - code[1])) / xmax
    return period


def test_period_plan_finds_the_band_nearest_mid_scale_and_its_code():
    period = _line_period()
    band, x = loop.period_plan(period, 4.0e9)
    assert 1 / period((band, x)) == pytest.approx(4.0e9, rel=2e-4)       # interpolated between codes
    # of the bands holding 4 GHz, this one's code is nearest 64: its neighbours' are a band step away
    for b in (band - 1, band + 1):
        f = np.array([1 / period((b, k)) for k in range(128)])
        if f[0] <= 4.0e9 <= f[-1]:
            assert abs(np.interp(4.0e9, f, np.arange(128)) - 64) >= abs(x - 64)
    # a higher target lands in a higher band or code
    b2, x2 = loop.period_plan(period, 4.5e9)
    assert (b2, x2) > (band, x)


def test_period_plan_refuses_an_unreachable_target_and_a_falling_law():
    with pytest.raises(ValueError):
        loop.period_plan(_line_period(), 20e9)
    with pytest.raises(ValueError):
        loop.period_plan(lambda code: 1e-10 + 1e-13 * code[1], 4e9)     # frequency falls with the code


def test_plan_hold_code_moves_by_the_lsb_and_across_bands():
    assert loop.plan_hold_code(49, 85, 4.02e9, 1.6e6, 4.0e9) == (49, 72)          # 85 - 12.5 = 72.5, down
    assert loop.plan_hold_code(49, 85, 3.98e9, 1.6e6, 4.0e9) == (49, 97)          # 85 + 12.5
    # 64 + 60 codes is past half a band step above mid-scale: the next band up, 99 codes lower
    assert loop.plan_hold_code(20, 64, 4.0e9 - 60 * 1e6, 1e6, 4.0e9) == (21, 25)
    assert loop.plan_hold_code(20, 64, 4.0e9 + 60 * 1e6, 1e6, 4.0e9) == (19, 103)
    assert loop.plan_hold_code(63, 64, 4.0e9 - 90 * 1e6, 1e6, 4.0e9) == (63, 126)  # top band: clamped
    for bad in ((49, 85, 4.0e9, 0.0, 4.0e9), (49, 85, 4.0e9, -1e6, 4.0e9), (49, 85, float("nan"), 1e6, 4.0e9)):
        with pytest.raises(ValueError):
            loop.plan_hold_code(*bad)


# --- the twins ----------------------------------------------------------------------------------

def test_twin_response_is_the_difference_after_the_step():
    rng = np.random.default_rng(1)
    twin = 1e-12 * rng.normal(size=32)                         # the same dither in both runs
    resp = -np.exp(-np.arange(23) / 6.0)                       # -1 at the step, decaying
    step = twin.copy()
    step[9:] += 20e-12 * resp
    rel, half, tail = loop.twin_response(step, twin, 9, 20e-12)
    assert rel == pytest.approx(resp, abs=1e-12)
    assert half == int(np.nonzero(resp > -0.5)[0][0])          # 5 cycles: exp(-5/6) = 0.43
    assert tail == pytest.approx(np.mean(resp[-5:]))
    # the step taken as twice its size halves the response: a factor of 2 shows
    assert loop.twin_response(step, twin, 9, 40e-12)[0] == pytest.approx(resp / 2, abs=1e-12)


def test_twin_response_refuses_runs_that_are_not_twins_or_a_wrong_sign():
    twin = np.zeros(32)
    step = twin.copy()
    step[9:] = -20e-12
    bad = step.copy()
    bad[3] = 5e-12                                              # they differ before the step
    with pytest.raises(ValueError):
        loop.twin_response(bad, twin, 9, 20e-12)
    with pytest.raises(ValueError):
        loop.twin_response(-step, twin, 9, 20e-12)              # moved +1 step: the sign is swapped
    with pytest.raises(ValueError):
        loop.twin_response(step[:11], twin[:11], 9, 20e-12)     # too short after the step
    with pytest.raises(ValueError):
        loop.twin_response(step, twin[:-1], 9, 20e-12)
    nan = step.copy()
    nan[20] = np.nan
    with pytest.raises(ValueError):
        loop.twin_response(nan, twin, 9, 20e-12)


def test_decision_delay_reads_the_worst_edge_to_crossing():
    t = np.linspace(0, 40e-9, 40001)
    ref = np.array([2e-9, 6e-9, 10e-9, 14e-9])
    v = np.zeros_like(t)
    # up rises 30 ps after the second edge and falls 45 ps after the fourth (a linear 10 ps edge,
    # vdd/2 crossed half way)
    v += 0.7 * np.clip((t - (6e-9 + 25e-12)) / 10e-12, 0, 1)
    v -= 0.7 * np.clip((t - (14e-9 + 40e-12)) / 10e-12, 0, 1)
    assert loop.decision_delay(t, v, ref, 0.7) == pytest.approx(45e-12, abs=0.5e-12)
    with pytest.raises(ValueError):
        loop.decision_delay(t, np.zeros_like(t), ref, 0.7)      # up never changed


def test_divider_delay_reads_loc_to_fb():
    loc = 1e-9 + 0.25e-9 * np.arange(200)
    fb = loc[16::16] + 15e-12
    assert loop.divider_delay(loc, fb) == pytest.approx(15e-12)
    with pytest.raises(ValueError):
        loop.divider_delay(loc, np.array([0.5e-9]))              # no loc edge before it
    with pytest.raises(ValueError):
        loop.divider_delay(loc[::4], fb + 0.5e-9)                # further than a DCO period


# the model's law read in run lock, and the logic's state replayed from its decisions
def _law_run(codes, t_lsb, x, e0=0.3e-12):
    e = [e0]
    for c in codes[:-1]:
        e.append(e[-1] - t_lsb * (c - x))
    return np.array(e)


LSB_TT = 1.5e6
T_LSB_TT = LSB_TT / (loop.N * loop.FREF ** 2)           # 1.5 ps of fb a cycle for one LSB


def test_lock_law_reads_the_loops_own_frequency_and_lsb():
    codes = np.array([72, 74, 73, 74, 74, 73, 74, 73, 73, 73, 73, 73, 72, 73, 74, 73])
    e = _law_run(codes, T_LSB_TT, 73.05)
    f, lsb, x, rms = loop.lock_law(e, codes, 73, 1.566e6)
    assert lsb == pytest.approx(LSB_TT, rel=1e-9) and x == pytest.approx(73.05, abs=1e-9)
    assert f == pytest.approx(4e9 - 0.05 * LSB_TT, abs=1.0)   # a code below N x fref: slow
    assert rms == pytest.approx(0.0, abs=1e-18)
    # a higher code reads faster at a twice as large LSB
    f2, lsb2, _, _ = loop.lock_law(_law_run(codes, 2 * T_LSB_TT, 73.05), codes, 74, 1.566e6)
    assert lsb2 == pytest.approx(2 * LSB_TT, rel=1e-9) and f2 == pytest.approx(4e9 + 0.95 * 2 * LSB_TT, abs=1.0)


def test_lock_law_skips_the_start_and_the_step():
    codes = np.array([72, 74, 73, 74, 74, 73, 74, 73, 73, 73, 73, 73, 72, 73, 74, 73, 72, 72])
    e = _law_run(codes, T_LSB_TT, 73.05)
    e2 = e.copy()
    e2[:3] += np.array([3e-12, -2e-12, 1e-12])          # refrx's start, compares 1 to 3
    e2[loop.STEP_PRE + 1:] -= 20e-12                    # the step, after compare 15
    assert loop.lock_law(e2, codes, 73, 1.566e6)[:3] == pytest.approx(loop.lock_law(e, codes, 73, 1.566e6)[:3])
    e2[loop.LAW_FROM] += 1e-12                          # a compare inside the span does count
    assert loop.lock_law(e2, codes, 73, 1.566e6)[2] != pytest.approx(73.05, abs=1e-3)


@pytest.mark.parametrize("codes, t_lsb, hold", [
    (np.full(16, 73), T_LSB_TT, 1.566e6),                                # one code: no LSB
    (np.array([72, 74, 73, 74] * 4), -T_LSB_TT, 1.566e6),                # a higher code slower: refused
    (np.array([72, 74, 73, 74] * 4), T_LSB_TT, 3.2e6),                   # half run hold's LSB
    (np.array([72, 74, 73, 74] * 4), T_LSB_TT, 0.7e6),                   # twice it
])
def test_lock_law_refuses_what_it_cannot_read(codes, t_lsb, hold):
    with pytest.raises(ValueError):
        loop.lock_law(_law_run(codes, t_lsb, 73.05), codes, 73, hold)


def test_lock_law_refuses_garbled_or_short_input():
    codes = np.array([72, 74, 73, 74] * 4)
    e = _law_run(codes, T_LSB_TT, 73.05)
    with pytest.raises(ValueError):
        loop.lock_law(np.where(np.arange(16) == 7, np.nan, e), codes, 73, 1.566e6)
    with pytest.raises(ValueError):
        loop.lock_law(e[:10], codes[:10], 73, 1.566e6)
    with pytest.raises(ValueError):
        loop.lock_law(e, codes[:15], 73, 1.566e6)


def _hysteretic(e, rise, fall, first_up=0):
    ups, prev = [], first_up
    for x in e:
        prev = int(x > (rise if prev == 0 else fall))
        ups.append(prev)
    return np.array(ups)


# a locked run's errors with points just either side of 0.95 ps (after a 0) and -0.45 ps (after a 1)
E_DITHER = np.array([0.5, 0.9, 1.0, -0.4, -0.5, 0.9, 1.2, 0.0, -0.4, -0.9, 0.3, 0.9, 1.5, 0.2, -0.4, -1.2,
                     0.9, 1.0, 0.3, -0.5, 0.2, 0.3, 1.1, -0.3, -0.6, 0.24, 0.26, -0.3, 0.24, 0.26]) * 1e-12


def test_detector_balance_reads_both_points():
    ups = _hysteretic(E_DITHER, 0.95e-12, -0.45e-12)     # 0 -> 1 past 0.95 ps, 1 -> 0 below -0.45 ps
    off, hyst = loop.detector_balance(E_DITHER, ups)
    assert off == pytest.approx(0.25e-12, abs=1e-16) and hyst == pytest.approx(1.4e-12, abs=1e-16)
    # without hysteresis it reads none, at the same point
    off0, hyst0 = loop.detector_balance(E_DITHER, _hysteretic(E_DITHER, 0.25e-12, 0.25e-12))
    assert off0 == pytest.approx(0.25e-12, abs=0.02e-12) and hyst0 == pytest.approx(0.0, abs=0.05e-12)
    # the points swapped (a decision that tends to change) read as no hysteresis, not a negative one
    assert loop.detector_balance(E_DITHER, _hysteretic(E_DITHER, -0.45e-12, 0.95e-12))[1] == 0.0
    # the errors' sign turned over moves the balance to the other side
    assert loop.detector_balance(-E_DITHER, _hysteretic(-E_DITHER, 0.45e-12, -0.95e-12))[0] == \
        pytest.approx(-0.25e-12, abs=1e-16)


def test_detector_balance_refuses_what_it_cannot_read():
    ups = _hysteretic(E_DITHER, 0.95e-12, -0.45e-12)
    with pytest.raises(ValueError):
        loop.detector_balance(E_DITHER, np.where(np.arange(30) == 9, -1, ups))      # undecided
    with pytest.raises(ValueError):
        loop.detector_balance(np.where(np.arange(30) == 9, np.nan, E_DITHER), ups)   # garbled
    with pytest.raises(ValueError):
        loop.detector_balance(E_DITHER, ups[:29])                                     # one short
    with pytest.raises(ValueError):
        loop.detector_balance(E_DITHER, np.array([0, 1] * 15))     # a 0 never followed by a 0
    with pytest.raises(ValueError):
        loop.detector_balance(E_DITHER, np.zeros(30, int))         # one decision only


# the co-simulated logic in the loop bench at tt (CI run of 2026-12-25): preset {73, 41}, r = 65, and
# the decisions and fine codes of run lock's first 16 compares
TT_UPS = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 1, 1]
TT_CODES = [72, 74, 73, 74, 74, 73, 74, 73, 73, 73, 73, 73, 72, 73, 74, 73]


def test_pi_codes_drive_what_the_logic_drove():
    assert loop.pi_codes(73, 41, 65, TT_UPS[:15]) == TT_CODES
    # no fraction, r = 64 (Kp 96/256, Ki 3/256): the words 72.613 then 73.375, 73.387, 73.398 (late) or
    # 72.602, 72.590, 72.578 (early), their fractions carried by the modulator
    assert loop.pi_codes(73, 0, 64, [1, 1, 1]) == [72, 73, 74, 73]
    assert loop.pi_codes(73, 0, 64, [0, 0, 0]) == [72, 73, 72, 73]


def test_replay_resolves_an_undecided_compare_from_the_codes():
    for k in (7, 13):                                  # a late and an early decision read as undecided
        ups = list(TT_UPS[:15])
        ups[k] = -1
        assert loop.replay_decisions(ups, TT_CODES, 73, 41, 65) == TT_UPS[:15]


def test_replay_refuses_codes_it_cannot_give():
    with pytest.raises(ValueError):
        loop.replay_decisions(TT_UPS[:15], TT_CODES[:-1] + [75], 73, 41, 65)     # decided, codes missed
    with pytest.raises(ValueError):
        loop.replay_decisions([-1] * 15, TT_CODES, 73, 41, 65)                  # too many undecided
    ups = list(TT_UPS[:15])
    ups[14] = -1                                        # the last decision sets the 16th code only
    assert loop.replay_decisions(ups, TT_CODES, 73, 41, 65)[14] == 1
    with pytest.raises(ValueError):
        loop.replay_decisions(TT_UPS[:15], TT_CODES[:15], 73, 41, 65)           # one code short
    with pytest.raises(ValueError):
        loop.replay_decisions(TT_UPS[:14] + [2], TT_CODES, 73, 41, 65)          # not a decision


# ---- the gain scale the bench writes (R22) ----------------------------------------------------------

def test_gain_scale_known_answers():
    assert loop.gain_scale(loop.LSB_NOM) == 64
    assert loop.gain_scale(2 * loop.LSB_NOM) == 32
    assert loop.gain_scale(loop.LSB_NOM / 2) == 128
    assert loop.gain_scale(3.38e6) == 30              # ss's LSB: the gains about halved
    assert loop.gain_scale(0.37e6) == 255             # clamped at both ends
    assert loop.gain_scale(10e6) == 16


@pytest.mark.parametrize("bad", [0.0, -1.6e6, float("nan"), float("inf")])
def test_gain_scale_bad_lsb_fails(bad):
    with pytest.raises(ValueError):
        loop.gain_scale(bad)


def test_scaled_gains_and_limit_cycle_follow_the_scale():
    assert loop.scaled_gain(0.375, 64) == 0.375
    assert loop.scaled_gain(0.375, 32) == pytest.approx(0.1875)
    assert loop.scaled_gain(3 / 256, 128) == pytest.approx(6 / 256)
    assert loop.scaled_gain(3 / 256, 30) == pytest.approx(1 / 256)         # 1.41 rounds down
    assert loop.scaled_gain(1 / 256, 32) == pytest.approx(1 / 256)         # 0.5 rounds half up
    assert loop.scaled_gain(1 / 256, 16) == pytest.approx(1 / 256)         # 0.25: at least 1
    assert loop.scaled_gain(0.0, 128) == 0.0
    assert loop.limit_cycle_pp(1.58e6, 32) == pytest.approx(loop.limit_cycle_pp(1.58e6, 64) / 2)
    # the drift allowed before the jump follows Ki at the written scale
    cycles = loop.PRESET_WIN / loop.T
    limit = loop.scaled_gain(loop.KI_LO, 128) * 1.58e6
    assert loop.preset_settled(4e9, 4e9 + 0.9 * limit * cycles, 1.58e6, scale=128)[1]
    assert not loop.preset_settled(4e9, 4e9 + 0.9 * limit * cycles, 1.58e6, scale=64)[1]


def test_preset_writes_put_the_scale_first_and_keep_the_count():
    w = loop.preset_writes(40, 70, False, 30, frac=12)
    assert w[0] == (0x10, 30) and w[-1] == (0x0, 0b01) and len(w) == loop.N_WRITES
    assert dict(w)[0x2] == 40 and dict(w)[0x3] == 70 and dict(w)[0x9] == 12
    with pytest.raises(loop.BenchError):
        loop.preset_writes(40, 70, False, 8)          # below SCALE's clamp: the bench never writes it


def test_register_writes_drive_the_fifth_address_bit():
    text = loop.register_writes([(0x10, 30), (0x2, 40)], 2e-9, 0.7)
    a4 = next(line for line in text.splitlines() if line.startswith("Va4 "))
    a1 = next(line for line in text.splitlines() if line.startswith("Va1 "))
    assert "0.7" in a4                                # 0x10 sets a4 for the first write
    assert "0.7" in a1                                # 0x2 sets a1 for the second
    a0 = next(line for line in text.splitlines() if line.startswith("Va0 "))
    assert "0.7" not in a0                            # neither write has bit 0

