"""Tests of the supply bench's own measurements and state handling (benches/supply.py): the decap's
settling fit, cycle means, a source's mean current, where the regulator's DC curve meets the ring's
current, the jitter runs' time step, the probe's two decks, and the saved states that start one
copy from another."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import supply  # noqa: E402

F_RING = 4e9


def settling(v_inf, a_end, tau, t0=8e-9, t1=40e-9, ripple=0.0):
    """Cycle means of a decap settling: v_inf + a_end exp((t1 - t) / tau), one a ring cycle."""
    tc = np.arange(t0, t1, 1 / F_RING)
    vc = v_inf + a_end * np.exp((tc[-1] - tc) / tau)
    vc = vc + ripple * np.sin(2 * math.pi * tc * 0.37e9)
    return tc, vc


def test_settle_fit_known_answer_falling():
    tc, vc = settling(0.4486, 4e-6, 10e-9)
    fit = supply.settle_fit(tc, vc)
    assert fit["v_inf"] == pytest.approx(0.4486, abs=2e-8)
    assert fit["a"] == pytest.approx(4e-6, rel=1e-3)
    assert fit["tau"] == pytest.approx(10e-9, rel=1e-3)      # 5 or 20 ns would fail


def test_settle_fit_rising_keeps_the_sign():
    tc, vc = settling(0.4110, -30e-6, 20e-9)
    fit = supply.settle_fit(tc, vc)
    assert fit["a"] == pytest.approx(-30e-6, rel=1e-3)
    assert fit["v_inf"] == pytest.approx(0.4110, abs=1e-7)
    assert fit["tau"] == pytest.approx(20e-9, rel=1e-2)


def test_settle_fit_through_ripple_on_the_means():
    tc, vc = settling(0.4938, 2e-4, 5e-9, ripple=0.3e-6)
    fit = supply.settle_fit(tc, vc)
    assert fit["v_inf"] == pytest.approx(0.4938, abs=1e-6)
    assert fit["tau"] == pytest.approx(5e-9, rel=0.05)


def test_settle_fit_flat_gives_the_level():
    tc = np.arange(8e-9, 40e-9, 1 / F_RING)
    vc = 0.45 + 0.1e-6 * np.sin(2 * math.pi * tc * 0.37e9)
    fit = supply.settle_fit(tc, vc)
    assert fit["v_inf"] == pytest.approx(0.45, abs=1e-6)


def test_settle_fit_refuses_a_ramp_and_bad_input():
    tc = np.arange(8e-9, 40e-9, 1 / F_RING)
    with pytest.raises(ValueError):
        supply.settle_fit(tc, 0.45 + 1e3 * tc)               # drifts on: no settling to read
    with pytest.raises(ValueError):
        supply.settle_fit(tc[:10], np.full(10, 0.45))
    bad = np.full(tc.size, 0.45)
    bad[5] = np.nan
    with pytest.raises(ValueError):
        supply.settle_fit(tc, bad)
    with pytest.raises(ValueError):
        supply.settle_fit(tc, np.full(tc.size - 1, 0.45))


def test_cycle_means_remove_the_ring_ripple():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.45 + 2e-3 * np.sin(2 * math.pi * F_RING * t) + 1e5 * t     # ripple at f and a ramp
    edges = np.arange(1, 39) / F_RING
    tm, m = supply.cycle_means(t, v, edges)
    assert tm == pytest.approx(0.5 * (edges[1:] + edges[:-1]))
    assert m == pytest.approx(0.45 + 1e5 * tm, abs=1e-8)
    with pytest.raises(ValueError):
        supply.cycle_means(t, v, [1e-9])
    with pytest.raises(ValueError):
        supply.cycle_means(t, v, [1e-9, 11e-9])


def test_mean_current_is_what_the_source_delivers():
    t = np.linspace(0, 10e-9, 20001)
    i = -(2.8e-3 + 1e-3 * np.cos(2 * math.pi * F_RING * t))   # into the + node: negative
    edges = np.arange(2, 30) / F_RING
    assert supply.mean_current(t, i, edges) == pytest.approx(2.8e-3, rel=1e-5)


def reg_curve(r_out=12.0, v0=0.480):
    i = np.linspace(1e-3, 5e-3, 41)
    return i, v0 - r_out * i


def test_regulated_vreg_known_answer():
    # ring: I = 2.8 mA (v / 0.45)^3; regulator: v = 0.480 - 12 ohm I; the crossing solved here
    v3 = np.array([0.95, 1.0, 1.05]) * 0.45
    i3 = 2.8e-3 * (v3 / 0.45) ** 3
    i_dc, v_dc = reg_curve()
    v = supply.regulated_vreg(v3, i3, i_dc, v_dc)
    lo, hi = 0.40, 0.48
    for _ in range(80):
        m = 0.5 * (lo + hi)
        if 0.480 - 12 * 2.8e-3 * (m / 0.45) ** 3 > m:
            lo = m
        else:
            hi = m
    assert v == pytest.approx(0.5 * (lo + hi), abs=1e-5)
    # the same points in the other order give the same answer
    assert supply.regulated_vreg(v3[::-1], i3[::-1], i_dc, v_dc) == pytest.approx(v, abs=1e-9)
    # a stiffer regulator holds vreg nearer its open-circuit level
    i_dc2, v_dc2 = reg_curve(r_out=6.0)
    assert supply.regulated_vreg(v3, i3, i_dc2, v_dc2) > v


def test_regulated_vreg_refuses():
    v3 = np.array([0.95, 1.0, 1.05]) * 0.45
    i3 = 2.8e-3 * (v3 / 0.45) ** 3
    i_dc, v_dc = reg_curve()
    with pytest.raises(ValueError):
        supply.regulated_vreg(v3, i3, i_dc, v_dc[::-1])         # a curve that rises with load
    with pytest.raises(ValueError):
        supply.regulated_vreg(v3, i3, i_dc, v_dc + 0.3)          # they never meet in range
    with pytest.raises(ValueError):
        supply.regulated_vreg(v3[:2], i3[:2], i_dc, v_dc)
    bad = i3.copy()
    bad[1] = np.nan
    with pytest.raises(ValueError):
        supply.regulated_vreg(v3, bad, i_dc, v_dc)


def test_jitter_tmax_gives_at_least_200_steps_a_cycle():
    for f in (3.8e9, 4.0e9, 4.06e9):
        tmax = supply.jitter_tmax(f)
        assert 1 / (tmax * f * 1.005) >= supply.STEPS_JITTER
        assert 1 / (tmax * f) < supply.STEPS_JITTER * 1.02      # not needlessly fine
    assert supply.jitter_tmax(4.0e9) == pytest.approx(1.24e-12, abs=1e-16)


STATE = """* Intermediate Transient Solution
* Circuit: * supply bench: settle
.ic v(vdd) = 0.7
.ic v(s_dsen) = 0.7
.ic v(s_sen) = 0.7
.ic v(s_en) = 0.699999
.ic v(xbs_en.an) = 9.7e-07
.ic v(s_cdb0) = 0.7
.ic v(s_csb0) = 0.7
.ic v(s_cb0) = 0.699951
.ic v(xbs_cb0.an) = 3.6e-07
.ic v(s_vreg) = 0.4486
.ic v(xs_reg.g) = 0.6102
.ic v(xs_dco.gb0) = 1.2e-06
.ic v(xs_dco.xl0.nb3) = 0.0213
.ic v(s_p0) = 0.123
.ic v(xs_o0.a) = 0.31
.ic v(xs_o1.a) = 0.32
.ic v(s_out0) = 0.55
.ic v(s_loc0) = 0.66
"""


def test_read_state_and_refusals(tmp_path):
    p = tmp_path / "s.ic"
    p.write_text(STATE)
    st = supply.read_state(p)
    assert st["s_vreg"] == pytest.approx(0.4486)
    assert st["xs_dco.xl0.nb3"] == pytest.approx(0.0213)
    assert len(st) == 18
    with pytest.raises(supply.BenchError):
        supply.read_state(tmp_path / "missing.ic")
    p.write_text(STATE + ".ic v(s_p1) = nan\n")
    with pytest.raises(supply.BenchError):
        supply.read_state(p)
    p.write_text(STATE + "garbage line\n")
    with pytest.raises(supply.BenchError):
        supply.read_state(p)
    p.write_text("* nothing\n")
    with pytest.raises(supply.BenchError):
        supply.read_state(p)


def test_clone_state_to_a_system(tmp_path):
    p = tmp_path / "s.ic"
    p.write_text(STATE)
    st = supply.read_state(p)
    out = supply.clone_state(st, "s", "r10", ("reg", "ctl", "dco"), vreg=0.4490)
    assert out["r10_vreg"] == pytest.approx(0.4490)             # the patched vreg, not the saved one
    assert out["xr10_reg.g"] == pytest.approx(0.6102)
    assert out["xbr10_en.an"] == pytest.approx(9.7e-7)
    assert out["xbr10_cb0.an"] == pytest.approx(3.6e-7)
    assert out["xr10_dco.xl0.nb3"] == pytest.approx(0.0213)
    assert out["r10_p0"] == pytest.approx(0.123)
    assert out["xr10_o1.a"] == pytest.approx(0.32)
    # nodes held by sources (the rail, the controls' DC inputs, en's DC input) are never set
    assert not any(k in out for k in ("vdd", "r10_dsen", "r10_cdb0"))
    assert not any(k.startswith(("s_", "xs_", "xbs_")) for k in out)


def test_clone_state_to_a_dco_copy_with_its_ripple_obuf(tmp_path):
    p = tmp_path / "s.ic"
    p.write_text(STATE)
    st = supply.read_state(p)
    out = supply.clone_state(st, "s", "it", ("ctl", "dco"), ripple_obuf=True)
    assert "it_vreg" not in out and "xit_reg.g" not in out and "xbit_en.an" not in out
    assert out["xit_r.a"] == pytest.approx(0.31)                # the second obuf on p0 from o0, not o1
    assert out["it_outr"] == pytest.approx(0.55)
    assert out["it_locr"] == pytest.approx(0.66)
    assert out["it_cb0"] == pytest.approx(0.699951)
    with pytest.raises(supply.BenchError):
        supply.clone_state(st, "zz", "it", ("dco",))


def test_dc_state_interpolates_the_regulator_nodes():
    i = np.array([1e-3, 2e-3, 3e-3])
    dc = {"i-sweep": i, "v(s_vreg)": np.array([0.47, 0.46, 0.45]), "v(xs_reg.g)": np.array([0.61, 0.61, 0.61]),
          "v(s_en)": np.array([0.7, 0.7, 0.7]), "v(s_dsen)": np.array([0.7, 0.7, 0.7]), "v(vdd)": np.full(3, 0.7)}
    st = supply.dc_state(dc, 2.5e-3)
    assert st["s_vreg"] == pytest.approx(0.455)
    assert st["xs_reg.g"] == pytest.approx(0.61)
    assert st["s_dsen"] == pytest.approx(0.7) and st["vdd"] == pytest.approx(0.7)   # held, given for uic
    assert "i-sweep" not in st
    with pytest.raises(supply.BenchError):
        supply.dc_state(dc, 4e-3)


def twin_and_rippled(a=0.4e-12, bend=0.1e-12):
    """Twin edges at 4 GHz with a slow bend (settling) and the same edges moved by a 100 MHz sine
    of amplitude a: 160 edges, four ripple periods."""
    k = np.arange(161)
    tw = 30e-9 + k / F_RING + bend * ((k - 80) / 80) ** 2
    r = tw + a * np.sin(2 * math.pi * 100e6 * tw + 0.3)
    return tw, r


def test_twin_tie_keeps_the_sine_and_drops_the_twins_bend():
    tw, r = twin_and_rippled()
    pp = np.ptp(supply.twin_tie(r, tw, 1 / F_RING))
    assert pp == pytest.approx(0.8e-12, rel=0.01)                 # 2 a; a or 4 a would fail
    from model import measure
    assert np.ptp(measure.tie(r)) > 0.85e-12                     # the raw TIE holds the bend too
    # twin and rippled swapped: the same peak to peak
    assert np.ptp(supply.twin_tie(tw, r, 1 / F_RING)) == pytest.approx(pp, rel=1e-9)
    # a twin record that starts earlier and ends later pairs the same edges
    k = np.arange(-3, 165)
    longer = 30e-9 + k / F_RING + 0.1e-12 * ((k - 80) / 80) ** 2
    assert np.ptp(supply.twin_tie(r, longer, 1 / F_RING)) == pytest.approx(pp, rel=1e-9)


def test_twin_tie_over_the_benchs_two_periods():
    # N_PER periods (81 edges at 4 GHz): a TIE even about the window's middle leaves no line to fit,
    # so its peak to peak is exactly 2 a whatever the twin's own bend
    assert supply.N_PER == 2
    k = np.arange(81)
    tw = 10e-9 + k / F_RING + 0.2e-12 * ((k - 40) / 40) ** 2
    a = 0.4e-12
    r = tw + a * np.cos(2 * math.pi * 100e6 * (k - 40) / F_RING)
    tie = supply.twin_tie(r, tw, 1 / F_RING)
    assert np.ptp(tie) == pytest.approx(2 * a, rel=1e-3)             # a or 4 a would fail
    assert tie[40] == pytest.approx(a * (1 - 1 / 81), rel=1e-3)      # the middle edge late: + a
    with pytest.raises(ValueError):
        supply.twin_tie(r[:7], tw[:7], 1 / F_RING)


def test_twin_tie_refuses():
    tw, r = twin_and_rippled()
    with pytest.raises(ValueError):
        supply.twin_tie(r, np.delete(tw, 50), 1 / F_RING)          # a twin edge missing
    with pytest.raises(ValueError):
        supply.twin_tie(r + 0.3 / F_RING, tw, 1 / F_RING)          # not the same edges
    with pytest.raises(ValueError):
        supply.twin_tie(r[:5], tw, 1 / F_RING)
    bad = r.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        supply.twin_tie(bad, tw, 1 / F_RING)


def eval_ripple(expr, time, vdd=0.7):
    """The value of a ripple_expr B-source expression at a simulator time (s): its envelope's
    ternary `(cond ? rise : 1)` written as Python, the rest as it stands."""
    k = expr.index("*") + 1                          # the envelope follows the amplitude
    i, j = expr.index(" ? "), expr.index(" : 1)")
    py = f"{expr[:k]}(({expr[i + 3:j]}) if ({expr[k + 1:i]}) else 1){expr[j + 5:]}"
    py = py.replace("{vdd}", repr(vdd)).replace("time", repr(time))
    return eval(py, {"pi": math.pi, "cos": math.cos, "sin": math.sin})


def test_ripple_expr_goes_on_from_an_offset():
    # at the simulator's time t, a run offset by t_from gives the unoffset run's value at t + t_from
    for t, t_from in ((0.0, 15e-9), (2.3e-9, 15e-9), (7.1e-9, 3e-9)):
        a = eval_ripple(supply.ripple_expr(0.01, t_from=t_from), t)
        b = eval_ripple(supply.ripple_expr(0.01), t + t_from)
        assert a == pytest.approx(b, abs=1e-12)
    # known answers: 2.5 ns is a quarter ripple period; the envelope rises over t_on, then is 1
    assert eval_ripple(supply.ripple_expr(0.01, t_on=20e-9), 22.5e-9) == pytest.approx(0.71, abs=1e-9)
    assert eval_ripple(supply.ripple_expr(0.01, t_on=20e-9), 12.5e-9) == pytest.approx(0.7 + 0.01 * 0.5 * (1 - math.cos(math.pi * 12.5 / 20)), abs=1e-9)
    assert eval_ripple(supply.ripple_expr(0.01, t_on=20e-9, t_from=10e-9), 12.5e-9) == pytest.approx(0.71, abs=1e-9)
    # the bench's own envelope (T_ON 10 ns): 0.146 of the way up at 2.5 ns, whole from 10 ns
    assert eval_ripple(supply.ripple_expr(0.01), 2.5e-9) == pytest.approx(0.7 + 0.01 * 0.5 * (1 - math.cos(math.pi / 4)), abs=1e-9)
    assert eval_ripple(supply.ripple_expr(0.01), 12.5e-9) == pytest.approx(0.71, abs=1e-9)
    assert eval_ripple(supply.ripple_expr(-0.01), 12.5e-9) == pytest.approx(0.69, abs=1e-9)
    assert supply.ripple_expr(0) == "{vdd}"


def test_jitter_step_from_the_settled_frequency():
    # 200 steps a cycle at the settled frequency with F_STEP_SPARE: at 4.0 GHz 1.23 ps, at the
    # retune band's top (4.06 GHz) 1.21 ps; both coarser than the 4.2 GHz step (1.18 ps)
    assert supply.jitter_tmax(4.0e9 * (1 + supply.F_STEP_SPARE)) == pytest.approx(1.23e-12, abs=1e-16)
    assert supply.jitter_tmax(4.06e9 * (1 + supply.F_STEP_SPARE)) == pytest.approx(1.21e-12, abs=1e-16)
    assert supply.jitter_tmax(4.2e9) == pytest.approx(1.18e-12, abs=1e-16)
    # a ring 1 % above the settle run's reading still has its 200 steps a cycle
    f = 4.0e9
    assert 1 / (supply.jitter_tmax(f * (1 + supply.F_STEP_SPARE)) * f * 1.01) >= supply.STEPS_JITTER


def test_window_starts_after_the_envelope_and_the_step_change():
    # nothing is read before T_MEAS: the ramp's stretch ends before it, the envelope is up by it,
    # and the window keeps the ripple's phase (whole periods from t = 0)
    assert supply.T_FINE < supply.T_MEAS
    assert supply.T_ON <= supply.T_MEAS
    periods = supply.T_MEAS * supply.F_RIP
    assert periods == pytest.approx(round(periods), abs=1e-9)


END = """ time                tw_vreg             xtw_dco.gb0         vdd#branch          time
 1.495000000000e-08  4.102445678912e-01  1.200000000000e-06 -1.0e-03  1.495000000000e-08
 1.500000000000e-08  4.102441234567e-01  1.300000000000e-06 -1.1e-03  1.500000000000e-08
"""


def test_read_end_state_keeps_twelve_digits_and_the_last_point(tmp_path):
    p = tmp_path / "ramp_end.dat"
    p.write_text(END)
    st = supply.read_end_state(p)
    assert st["tw_vreg"] == pytest.approx(0.4102441234567, abs=1e-13)   # the last row, not the first
    assert st["xtw_dco.gb0"] == pytest.approx(1.3e-6, abs=1e-18)
    assert set(st) == {"tw_vreg", "xtw_dco.gb0"}                      # no time, no branch current
    out = supply.clone_state(st, "tw", "tw", ("reg", "dco"))
    assert out["tw_vreg"] == pytest.approx(0.4102441234567, abs=1e-13)
    with pytest.raises(supply.BenchError):
        supply.read_end_state(tmp_path / "missing.dat")
    p.write_text(END.replace("1.300000000000e-06", "nan"))
    with pytest.raises(supply.BenchError):
        supply.read_end_state(p)
    p.write_text(" time  vdd#branch\n 1e-9 -1e-3\n")
    with pytest.raises(supply.BenchError):
        supply.read_end_state(p)
    p.write_text(" time  tw_vreg\n 1e-9 0.41 0.2\n")                   # a garbled row
    with pytest.raises(supply.BenchError):
        supply.read_end_state(p)


def test_probe_decks_split_the_copies_by_speed():
    decks, v3 = supply.probe_decks({"hdr": "h.sp", "cells": "c.sp", "kit": "k.sp"}, 0.45)
    assert v3 == pytest.approx((0.4275, 0.45, 0.4725))
    assert set(decks) == {"probe_slow", "probe"}
    copies = {name: re.findall(r"(?m)^Xq(\w+)_dco ", text) for name, (text, _) in decks.items()}
    assert copies["probe_slow"] == ["0", "1"]                        # bands 32 and 44
    assert copies["probe"] == ["2", "3", "m", "p"]
    for name, tmax, tstop in (("probe_slow", supply.PROBE_SLOW_TMAX, supply.PROBE_STOP),
                              ("probe", supply.PROBE_TMAX, supply.PROBE_FAST_STOP)):
        text, stop = decks[name]
        step, end = (float(x) for x in re.search(r"(?m)^\.tran (\S+) (\S+)", text).groups())
        assert (step, end, stop) == pytest.approx((tmax, tstop, tstop))
        assert f"wrnodev {name}_state.ic" in text
        assert len(re.findall(r"(?m)^Iq\w+_start 0 q\w+_p0 pwl", text)) == len(copies[name])
    # the push copies and their current sources sit in the fast deck alone
    assert "i(Vrqm)" in decks["probe"][0] and "Vrqm" not in decks["probe_slow"][0]
    assert re.search(r"(?m)^Xq2_dco vrqc ", decks["probe"][0])
    # 50 steps a cycle at least up to band 44's 6.03 GHz at ff, and the slow bands' 16 edges at ss
    assert 1 / (50 * supply.PROBE_SLOW_TMAX) > 6.03e9
    assert supply.PROBE_STOP * 1.34e9 > 16 + 2 and supply.PROBE_FAST_STOP * 2.31e9 > 16 + 4


def test_probe_decks_refuse_the_push_band_among_the_slow(monkeypatch):
    monkeypatch.setattr(supply, "PROBE_SLOW", (32, 54))
    with pytest.raises(supply.BenchError):
        supply.probe_decks({"hdr": "h.sp", "cells": "c.sp", "kit": "k.sp"}, 0.45)
