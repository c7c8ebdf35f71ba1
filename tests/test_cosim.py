"""The loop's logic through ngspice's d_cosim (tests/cases/cosim_smoke.sp), and an Icarus compile of rtl/.

Needs `make cosim` first: this test builds nothing, and fails (never skips) when the library is missing.
The deck's schedule is in its header; the times below follow it (ref rising edges at 2 + 4k ns).
"""

import shutil
import subprocess

import numpy as np
import pytest

from model import spice

ROOT = spice.ROOT
LIB = ROOT / "build/cosim/pll_ctrl_cosim.so"
DECK = ROOT / "tests/cases/cosim_smoke.sp"
LIB_IN_DECK = '"../../cosim/pll_ctrl_cosim.so"'
STOP = 2.7e-6
NS = 1e-9
T_REF = 4 * NS


@pytest.fixture(scope="module")
def run():
    if not LIB.is_file():
        pytest.fail(f"the d_cosim library {LIB} is missing: run `make cosim` first")
    text = DECK.read_text()
    assert LIB_IN_DECK in text, "the deck no longer names the library where this test expects it"
    folder = spice.run_folder("logic")
    log = spice.run(text.replace(LIB_IN_DECK, f'"{LIB}"'), folder, "cosim_smoke", stop_time=STOP)
    for bad in ("failed to load", "Cannot open", "no entry function", "WARNING"):
        assert bad not in log, f"d_cosim: '{bad}' in {folder / 'cosim_smoke.log'}"
    data = spice.read_wrdata(folder / "cosim_smoke.txt")
    assert data["time"][-1] >= STOP * (1 - 1e-6)
    return data


def at(d, name, t_ns):
    """The value of NAME at the first time point at or after T_NS."""
    i = int(np.searchsorted(d["time"], t_ns * NS))
    return float(d[name][i])


def span(d, name, t0_ns, t1_ns):
    sel = (d["time"] >= t0_ns * NS) & (d["time"] <= t1_ns * NS)
    assert sel.sum() > 10, f"too few points in {t0_ns} to {t1_ns} ns"
    return d[name][sel]


def first_time(d, name, t0_ns, cond):
    """The first time (s) at or after T0_NS where cond(value) holds; fails if never."""
    sel = np.nonzero((d["time"] >= t0_ns * NS) & cond(d[name]))[0]
    assert sel.size, f"{name}: condition never met after {t0_ns} ns"
    return float(d["time"][sel[0]])


# --------------------------------------------------------------------------------- Icarus

def test_icarus_compiles_rtl(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    srcs = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    assert any(s.endswith("pll_ctrl.sv") for s in srcs) and any(s.endswith("pll_ctrl_cosim.sv") for s in srcs)
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "rtl.vvp"), *srcs],
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr


# ------------------------------------------------------------------------------ defaults

def test_defaults_in_reset(run):
    for t in (2, 10, 19):
        assert at(run, "state_code", t) == 0
        assert at(run, "band_code", t) == 32
        assert at(run, "fine_code", t) == 64
        assert at(run, "nsel_code", t) == 2            # N/2 = 6 + 2 = 8: N = 16, 4.0 GHz
        assert at(run, "reg_en_flag", t) == 0
        assert at(run, "reg_fast_flag", t) == 0
        assert at(run, "div_rstb_flag", t) == 0
        assert at(run, "lock_flag", t) == 0
        assert at(run, "error_flag", t) == 0


def test_defaults_hold_with_no_write(run):
    # d_cosim's outputs read 0 until the model first answers, an input bridge and a cosim delay in
    assert at(run, "band_code", 0.05) == 32
    assert np.all(span(run, "band_code", 0.05, 2514) == 32)
    assert np.all(span(run, "nsel_code", 0.05, 2600) == 2)
    assert np.all(span(run, "fine_code", 0.05, 300) == 64)


def test_regulator_start_sequence(run):
    assert at(run, "state_code", 60) == 1                # REG_ON
    assert at(run, "reg_en_flag", 60) == 1
    t_on = first_time(run, "reg_fast_flag", 0, lambda v: v > 0.5)
    t_off = first_time(run, "reg_fast_flag", t_on / NS, lambda v: v < 0.5)
    assert (t_off - t_on) == pytest.approx(100 * NS, abs=0.5 * T_REF)    # 25 ref cycles
    assert at(run, "div_rstb_flag", 400) == 0
    t_rel = first_time(run, "div_rstb_flag", 0, lambda v: v > 0.5)
    assert (t_rel - t_on) == pytest.approx(400 * NS, abs=0.5 * T_REF)    # released after REG_ON
    assert at(run, "state_code", 430) == 4               # TRACK_HI


# ----------------------------------------------------------------------- register write

def test_preset_fine_write_takes_effect(run):
    assert at(run, "fine_code", 301) == 64
    assert np.all(span(run, "fine_code", 306, 420) == 100)     # written at 302 ns, in REG_ON
    # written again at 1230 ns while tracking (high gear, alternating up): 64 +/- Kp_hi (8)
    v = span(run, "fine_code", 1236, 1300)
    assert np.all((v >= 55) & (v <= 73)) and abs(v.mean() - 64) < 2


# ------------------------------------------------------------------- sign, clamps, latency

def test_up_held_high_raises_code(run):
    v = span(run, "fine_code", 422, 622)
    assert np.all(np.diff(v) >= 0), "fine code fell while up was held at 1"
    assert at(run, "fine_code", 440) > 100 and v[-1] == 127


def test_up_held_low_lowers_code(run):
    v = span(run, "fine_code", 628, 1222)
    assert np.all(np.diff(v) <= 0), "fine code rose while up was held at 0"
    assert at(run, "fine_code", 640) < 127 and v[-1] == 0


def test_code_clamps_at_127_and_0(run):
    assert np.all(span(run, "fine_code", 520, 622) == 127)    # no wrap past the top
    assert np.all(span(run, "fine_code", 1120, 1222) == 0)    # no wrap past the bottom


def test_latency_within_two_ref_cycles(run):
    # up falls at 623 ns: the detector's decision for the ref edge at 622 ns
    t_change = first_time(run, "fine_code", 623, lambda v: v < 127)
    assert t_change - 622 * NS <= 2 * T_REF
    assert t_change > 623 * NS


# ------------------------------------------------------------------ final gear and lock

def test_final_gear_and_lock(run):
    assert at(run, "state_code", 1500) == 5              # TRACK_LO after 255 high-gear cycles
    assert np.all(span(run, "lock_flag", 1450, 1940) == 0)   # not before two windows
    assert np.all(span(run, "lock_flag", 1980, 2460) == 1)   # alternating up: locked
    # up held at 1 from 2103 ns: the final-gear code drifts up (Ki_lo 3/256 a cycle, Kp_lo 0.375)
    before = span(run, "fine_code", 1700, 2100).mean()
    after = span(run, "fine_code", 2380, 2460).mean()
    assert 0.5 < after - before < 3
    # a window of 64 ups (outside 32 +/- 24) loses lock and restarts the band search
    assert at(run, "lock_flag", 2500) == 0
    assert at(run, "state_code", 2500) == 2


def test_band_write_and_jump_to_tracking(run):
    # BAND written at 2514 ns during the search that follows the loss of lock: a preset, which the
    # band output takes only at the jump (CTRL bit 0 at 2522 ns: final gear at once)
    assert np.all(span(run, "band_code", 2513, 2521) == 32)
    assert np.all(span(run, "band_code", 2526, 2600) == 10)
    assert at(run, "state_code", 2521) == 2
    assert np.all(span(run, "state_code", 2526, 2600) == 5)
    assert np.all(span(run, "reg_en_flag", 2518, 2600) == 1)
    assert np.all(span(run, "div_rstb_flag", 2518, 2600) == 1)
    assert np.all(span(run, "reg_fast_flag", 2518, 2600) == 0)
    # the jump restarts the filter from the preset fine code (still the 64 written at 1230 ns)
    v = span(run, "fine_code", 2530, 2600)
    assert np.all(np.abs(v - 64) <= 2)


def test_scale_write_through_address_bit_4(run):
    # SCALE (0x10) = 255 at 2606 ns, in the final gear with up held at 1: Kp_lo 0.375 -> 1.49 LSB and
    # Ki_lo 3/256 -> 12/256 a cycle, so the code climbs about 2 LSB faster over the next 90 ns than the
    # 0.3 LSB it would at r = 64. A write that lost address bit 4 would land on CTRL (a jump to TRACK_HI).
    assert np.all(span(run, "state_code", 2600, 2700) == 5)
    before = span(run, "fine_code", 2570, 2605).mean()
    after = span(run, "fine_code", 2660, 2700).mean()
    assert 1.2 < after - before < 3.5
