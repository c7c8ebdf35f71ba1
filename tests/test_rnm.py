"""Tests of the real-number model (model/*_rnm.sv, model/pll_rnm*.sv) and its driver (model/rnm.py).

The blocks are checked alone through tests/cases/rnm_units_tb.sv against the equations in their
headers; the driver and the plusarg top through short runs with tests/cases/model_params_tt.txt.
"""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import rnm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PARAMS_TT = CASES / "model_params_tt.txt"
UNITS_TB = CASES / "rnm_units_tb.sv"
UNIT_SRC = [ROOT / "model" / f for f in ("dco_rnm.sv", "reg_rnm.sv", "div_rnm.sv", "bbpd_rnm.sv")]
BUILD = ROOT / "build" / "tests" / "rnm"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


@pytest.fixture(scope="module")
def units_vvp():
    BUILD.mkdir(parents=True, exist_ok=True)
    out = BUILD / "rnm_units.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-s", "rnm_units_tb", "-o", str(out), str(UNITS_TB)]
                       + [str(f) for f in UNIT_SRC], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return out


def unit(vvp, test):
    p = subprocess.run(["vvp", "-n", str(vvp), f"+test={test}"], capture_output=True, text=True)
    assert p.returncode == 0 and "FATAL" not in p.stdout, p.stdout + p.stderr
    s = rnm.parse_summary(p.stdout)
    assert s.get("done") == 1, p.stdout
    return s


def law(s, band, fine, vreg=None, shift=0.0):
    x = (63 - band) + s["dco_rf"] * (127 - fine) + shift
    f = 1.0 / (s["dco_p0_s"] + s["dco_p1_s"] * x + s["dco_p2_s"] * x * x)
    if vreg is not None:
        f *= 1.0 + s["dco_kv_per_v"] * (vreg - s["dco_vreg0_v"])
    return f


# ---- DCO ----------------------------------------------------------------------------------------

def test_dco_law_at_two_codes(units_vvp):
    s = unit(units_vvp, "dco")
    # each half period is rounded to the simulator's 1 fs: a few 1e-6 of the period at most
    assert s["f_b49_f46_hz"] == pytest.approx(law(s, 49, 46), rel=1e-5)
    assert s["f_b20_f100_hz"] == pytest.approx(law(s, 20, 100), rel=1e-5)
    # the two codes differ by far more than the tolerance (a swapped code would show)
    assert abs(s["f_b49_f46_hz"] / s["f_b20_f100_hz"] - 1) > 0.5


def test_dco_pushing_and_shift(units_vvp):
    s = unit(units_vvp, "dco")
    assert s["f_b20_f100_vreg460_hz"] == pytest.approx(law(s, 20, 100, vreg=0.46), rel=1e-5)
    assert s["f_b20_f100_vreg460_hz"] > s["f_b20_f100_hz"]          # higher vreg, faster
    assert s["f_b20_f100_shift1_hz"] == pytest.approx(law(s, 20, 100, shift=1.0), rel=1e-5)
    assert s["f_b20_f100_shift1_hz"] < s["f_b20_f100_hz"]           # + x is a lower band


def test_dco_stops_when_off_or_dead(units_vvp):
    s = unit(units_vvp, "dco")
    assert s["cycles_while_off"] == 0
    assert s["cycles_while_dead"] == 0


# ---- dividers -----------------------------------------------------------------------------------

@pytest.mark.parametrize("n", [12, 18])
def test_divider_counts_n(units_vvp, n):
    s = unit(units_vvp, "div")
    assert s[f"loc_per_fb_min_n{n}"] == n
    assert s[f"loc_per_fb_max_n{n}"] == n
    # after the release fb's first edge comes one reference period (N loc cycles) later
    assert s[f"loc_edges_to_first_fb_n{n}"] == n


# ---- detector -----------------------------------------------------------------------------------

def test_detector_sense(units_vvp):
    s = unit(units_vvp, "bbpd")
    assert s["up_late5"] == 1           # fb 5 ps late: raise the code
    assert s["up_early5"] == 0          # fb 5 ps early
    assert s["up_late5_again"] == 1


def test_detector_offset_sign(units_vvp):
    s = unit(units_vvp, "bbpd")
    # offset +3 ps: the flip point is 3 ps after ref; fb 2 ps late reads early, 4 ps late reads late
    assert (s["up_late2_offset_p3"], s["up_late4_offset_p3"]) == (0, 1)
    # offset -3 ps: fb 2 ps early reads late, 4 ps early reads early
    assert (s["up_early2_offset_m3"], s["up_early4_offset_m3"]) == (1, 0)


def test_detector_hysteresis(units_vvp):
    s = unit(units_vvp, "bbpd")
    # offset 1 ps, hysteresis 2 ps: after a 0 the flip point is 2 ps late, after a 1 it is 0 ps
    assert s["hyst_start"] == 0
    assert (s["hyst_from0_late1p5"], s["hyst_from0_late2p5"]) == (0, 1)
    assert (s["hyst_from1_late0p5"], s["hyst_from1_early0p5"]) == (1, 0)


def test_detector_decision_time(units_vvp):
    s = unit(units_vvp, "bbpd")
    assert s["t_decision_s"] == pytest.approx(s["pd_tdec_s"], abs=1e-15)


# ---- regulator ----------------------------------------------------------------------------------

def test_regulator_step_gdc_and_time_constant(units_vvp):
    s = unit(units_vvp, "reg")
    assert s["reg_ghf"] == 0
    assert s["dvreg_settled_v"] == pytest.approx(s["reg_gdc"] * 10e-3, rel=1e-3)
    tau = 1.0 / (2 * math.pi * s["reg_fg_hz"])       # the follower's pole is 1000 x faster
    assert s["t63_s"] == pytest.approx(tau, rel=0.03)
    assert s["vdd_after_v"] == pytest.approx(0.71, abs=1e-9)


def test_regulator_start_within_one_percent(units_vvp):
    s = unit(units_vvp, "reg")
    v0 = s["reg_vreg0_v"]
    assert 0.989 * v0 <= s["vreg_at_tstart_v"] <= 0.991 * v0


def test_regulator_settled_with_ghf(units_vvp):
    s = unit(units_vvp, "reg_ghf")
    assert s["reg_ghf"] > 0
    assert s["dvreg_settled_v"] == pytest.approx((s["reg_gdc"] + s["reg_ghf"]) * 10e-3, rel=1e-3)
    # part of the step passes around the gate filter at once, so 63% comes sooner than tau
    assert s["t63_s"] < 1.0 / (2 * math.pi * s["reg_fg_hz"])


# ---- parameter and case files -------------------------------------------------------------------

def test_params_tt_file_reads():
    p = rnm.read_params(PARAMS_TT)
    assert set(p) == set(rnm.PARAM_NAMES)
    assert p["fref_hz"] == 250e6


def _short_case(**kw):
    case = {"n": 16, "tstop_s": 200e-9, "seed": 1, "noise": 0}
    case.update(kw)
    return case


def _sv_run(params_text, case, folder):
    """The plusarg top on a parameter file as written (not through the driver's checks)."""
    rnm.build()
    folder.mkdir(parents=True, exist_ok=True)
    pf, cf = folder / "params.txt", folder / "case.txt"
    pf.write_text(params_text)
    rnm.write_kv(cf, case)
    return subprocess.run(["vvp", "-n", str(rnm.VVP), f"+params={pf}", f"+case={cf}"],
                          capture_output=True, text=True, cwd=folder)


def _params_text_without(name):
    return "\n".join(ln for ln in PARAMS_TT.read_text().splitlines()
                     if not ln.split("#")[0].strip().startswith(name + " "))


def test_params_missing_name_fails(tmp_path):
    text = _params_text_without("reg_ghf")
    p = _sv_run(text, _short_case(), tmp_path / "sv")
    assert p.returncode != 0 and "reg_ghf" in p.stdout and "missing" in p.stdout
    (tmp_path / "p.txt").write_text(text)
    with pytest.raises(rnm.RnmError, match="missing"):
        rnm.read_params(tmp_path / "p.txt")


def test_params_garbled_value_fails(tmp_path):
    text = PARAMS_TT.read_text().replace("dco_rf        = 0.010110", "dco_rf        = 0.0101x0")
    assert "0.0101x0" in text
    p = _sv_run(text, _short_case(), tmp_path / "sv")
    assert p.returncode != 0 and "dco_rf" in p.stdout and "not a number" in p.stdout
    (tmp_path / "p.txt").write_text(text)
    with pytest.raises(rnm.RnmError, match="not a number"):
        rnm.read_params(tmp_path / "p.txt")


def test_params_unknown_name_fails(tmp_path):
    text = PARAMS_TT.read_text() + "\ndco_nokit_s = 1e-12\n"
    p = _sv_run(text, _short_case(), tmp_path / "sv")
    assert p.returncode != 0 and "unknown parameter" in p.stdout
    params = dict(rnm.read_params(PARAMS_TT), dco_nokit_s=1e-12)
    with pytest.raises(rnm.RnmError, match="unknown"):
        rnm.run(params, _short_case(), tmp_path / "py")


def test_case_unknown_and_missing_fail(tmp_path):
    params = rnm.read_params(PARAMS_TT)
    with pytest.raises(rnm.RnmError, match="unknown case"):
        rnm.run(params, _short_case(nokit=1), tmp_path / "a")
    case = _short_case()
    del case["seed"]
    with pytest.raises(rnm.RnmError, match="missing case"):
        rnm.run(params, case, tmp_path / "b")
    # the SV top refuses them too
    text = PARAMS_TT.read_text()
    p = _sv_run(text, case, tmp_path / "c")
    assert p.returncode != 0 and "seed missing" in p.stdout


def test_log_missing_or_garbled_fails(tmp_path):
    with pytest.raises(rnm.RnmError, match="missing"):
        rnm.load_log(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text(",".join(rnm.LOG_COLUMNS) + "\n1e-9,nan,0,1,0,0,32,64,0.45,x\n")
    with pytest.raises(rnm.RnmError, match="unreadable"):
        rnm.load_log(bad)
    bad.write_text("t_ref_s,up\n1,0\n")
    with pytest.raises(rnm.RnmError, match="header"):
        rnm.load_log(bad)


def test_short_run_log_and_summary(tmp_path):
    """A 1 us run: the log has a row per reference edge, the regulator starts, the state moves on."""
    params = rnm.read_params(PARAMS_TT)
    # the logic's sequencing is the closed-loop test's; here only the log and the summary
    s, a = rnm.run(params, _short_case(tstop_s=1e-6, asserts_expected=1), tmp_path)
    n = len(a["t_ref_s"])
    assert n >= s["ref_edges"] - 1 and n >= 248
    assert np.allclose(np.diff(a["t_ref_s"]), 4e-9, atol=1e-15)      # noise off: exact 250 MHz
    assert a["state"][0] == 0 and a["state"][-1] != 0
    assert a["vreg_v"][-1] == pytest.approx(params["reg_vreg0_v"], rel=1e-3)


def test_dead_ring_never_locks(tmp_path):
    """dco_dead: the ring never runs, no fb edge, and lock is never flagged."""
    params = rnm.read_params(PARAMS_TT)
    # the logic's reaction (ERROR) is the logic bench's; here the knob alone
    s, a = rnm.run(params, _short_case(tstop_s=2e-6, dco_dead=1, asserts_expected=1), tmp_path)
    assert s["locked"] == 0 and math.isnan(s["lock_time_s"])
    assert np.all(np.isnan(a["phase_err_s"]))
    assert s["dco_cycles"] == 0


def test_assertion_failure_raises(tmp_path):
    """With reg_tstart_s longer than the logic's REG_ON (0.4 us), SEARCH starts before the
    regulator has: seq_reg_en fails, the driver raises; with asserts_expected it returns the count."""
    params = dict(rnm.read_params(PARAMS_TT), reg_tstart_s=1.0e-6)
    with pytest.raises(rnm.RnmError, match="assertion"):
        rnm.run(params, _short_case(tstop_s=1e-6), tmp_path / "a")
    s, _ = rnm.run(params, _short_case(tstop_s=1e-6, asserts_expected=1), tmp_path / "b")
    assert s["assert_failures"] >= 1


def test_closed_loop_tt_locks_from_reset(tmp_path):
    """Cold start at tt with the typed-in parameters and the logic's reset values: locks within
    the specification's 4 us, band search included, with every assertion passing."""
    params = rnm.read_params(PARAMS_TT)
    s, a = rnm.run(params, {"n": 16, "tstop_s": 8e-6, "seed": 1, "noise": 1}, tmp_path)
    assert s["assert_failures"] == 0
    assert s["locked"] == 1 and s["error"] == 0
    assert s["lock_time_s"] < 4e-6
    assert s["states"].startswith("0-1-2-3-4-5")
    last = a["phase_err_s"][-64:]
    assert np.all(np.isfinite(last)) and np.max(np.abs(last)) < 20e-12


def test_reference_shifts_add_and_keep_their_sign(tmp_path):
    """ref_align_s and ref_phase_step_s each move every later reference edge by their amount (positive
    later, so fb reads earlier: the phase error falls by it), and they add."""
    params = rnm.read_params(PARAMS_TT)
    # tracking from preset codes (the jump at the 40th reference edge after the release, about 182 ns)
    base = _short_case(tstop_s=320e-9, write=["@37 0x9 0", "@38 0x2 49", "@39 0x3 28", "@40 0x0 1"])
    _, a0 = rnm.run(params, base, tmp_path / "none")
    _, a1 = rnm.run(params, dict(base, ref_align_s=30e-12, ref_align_t_s=241e-9), tmp_path / "align")
    _, a2 = rnm.run(params, dict(base, ref_align_s=30e-12, ref_align_t_s=241e-9, ref_phase_step_s=-10e-12,
                                 ref_phase_step_t_s=241e-9), tmp_path / "both")
    t = a0["t_ref_s"]
    before, after = (t > 190e-9) & (t < 238e-9), (t > 242e-9) & (t < 300e-9)
    ok = np.isfinite(a0["phase_err_s"]) & np.isfinite(a1["phase_err_s"]) & np.isfinite(a2["phase_err_s"])
    assert (after & ok).sum() >= 5
    d1 = a1["phase_err_s"] - a0["phase_err_s"]
    d2 = a2["phase_err_s"] - a0["phase_err_s"]
    assert np.allclose(d1[before & ok], 0.0, atol=1e-15)
    # the first edges after the shift, before the loop has answered it (one cycle of latency)
    k = np.flatnonzero(after & ok)[0]
    assert d1[k] == pytest.approx(-30e-12, abs=0.5e-12)
    assert d2[k] == pytest.approx(-20e-12, abs=0.5e-12)


def test_scale_register_through_the_write_file(tmp_path):
    """The plusarg file's writes reach the 5-bit address 0x10 (SCALE, read back in the summary),
    clamped at 16; an address past 0x1F stops the run."""
    params = rnm.read_params(PARAMS_TT)
    s, _ = rnm.run(params, _short_case(write=["@5 0x10 100"]), tmp_path / "w100")
    assert s["final_scale"] == 100
    s, _ = rnm.run(params, _short_case(write=["@5 16 5"]), tmp_path / "w5")
    assert s["final_scale"] == 16
    s, _ = rnm.run(params, _short_case(), tmp_path / "none")
    assert s["final_scale"] == 64
    with pytest.raises(rnm.RnmError):
        rnm.run(params, _short_case(write=["@5 0x20 1"]), tmp_path / "w20")


def test_forced_decisions_reach_the_logic(tmp_path):
    """`decide = @K UP` sets the detector's decision at the K-th edge after the release (1 and 0 both,
    against what the detector would say), and the detector decides for itself on every other edge."""
    params = rnm.read_params(PARAMS_TT)
    base = _short_case(tstop_s=320e-9, write=["@37 0x9 0", "@38 0x2 49", "@39 0x3 28", "@40 0x0 1"])
    _, a0 = rnm.run(params, base, tmp_path / "own")
    t_edge = 22e-9 + 4e-9 * (np.arange(1, 76) - 1)           # edge K after the release at 20 ns
    own = {k: int(a0["up"][np.argmin(np.abs(a0["t_ref_s"] - t_edge[k - 1]))]) for k in range(41, 61)}
    forced = {k: 1 - own[k] if k % 3 else own[k] for k in range(41, 53)}
    _, a1 = rnm.run(params, dict(base, decide=[f"@{k} {u}" for k, u in forced.items()]), tmp_path / "forced")
    got = {k: int(a1["up"][np.argmin(np.abs(a1["t_ref_s"] - t_edge[k - 1]))]) for k in range(41, 61)}
    assert all(got[k] == u for k, u in forced.items())
    assert any(own[k] != forced[k] for k in forced) and 0 in forced.values() and 1 in forced.values()
    assert np.array_equal(a0["up"][a0["t_ref_s"] < 180e-9], a1["up"][a1["t_ref_s"] < 180e-9])


@pytest.mark.parametrize("line", ["41 1", "@41 2", "@0 1", "@41", "@41 1 0"])
def test_garbled_forced_decision_fails(tmp_path, line):
    params = rnm.read_params(PARAMS_TT)
    with pytest.raises(rnm.RnmError):
        rnm.run(params, _short_case(decide=[line]), tmp_path / "bad")


def test_a_forced_decision_given_twice_fails(tmp_path):
    params = rnm.read_params(PARAMS_TT)
    with pytest.raises(rnm.RnmError):
        rnm.run(params, _short_case(decide=["@41 1", "@41 0"]), tmp_path / "twice")
