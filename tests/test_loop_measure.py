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


def test_step_err_pct_known_answer_factor_two_and_sign():
    r = -0.9 ** np.arange(32)
    assert loop.step_err_pct(r, r) == pytest.approx(0.0)
    assert loop.step_err_pct(r + 0.1, r) == pytest.approx(10.0)     # an offset of a tenth of the step
    assert loop.step_err_pct(r, 2 * r) == pytest.approx(100 * np.mean(np.abs(r.reshape(8, 4).mean(1))))
    assert loop.step_err_pct(r, 2 * r) > 20                          # a factor 2 is caught
    assert loop.step_err_pct(r, -r) == pytest.approx(2 * loop.step_err_pct(r, 0 * r))   # a swapped sign: twice the response
    assert loop.step_err_pct(r, -r) > 50
    dither = r + np.tile([0.1, 0.1, -0.1, -0.1], 8)                  # the limit cycle's dither averages out
    assert loop.step_err_pct(dither, r) == pytest.approx(0.0, abs=1e-12)


def test_step_err_pct_garbled_input_fails():
    with pytest.raises(ValueError):
        loop.step_err_pct(np.array([-1.0, np.nan, 0, 0]), np.zeros(4))
    with pytest.raises(ValueError):
        loop.step_err_pct(np.zeros(3), np.zeros(3))
    with pytest.raises(ValueError):
        loop.step_err_pct(np.zeros((4, 4)), np.zeros(16))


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
