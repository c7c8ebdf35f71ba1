"""Tests of the regulator bench's small-signal figures (benches/sfreg.py: ac_figures)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sfreg  # noqa: E402

F = np.logspace(1, 9, 161)          # 10 Hz to 1 GHz, 20 points a decade, as the bench sweeps


def one_pole(fp, dc=1.0):
    return dc / np.abs(1 + 1j * F / fp)


def test_gate_pole_found_at_its_frequency():
    out = sfreg.ac_figures(F, one_pole(1e3, 0.66), one_pole(1e3, 0.95))
    assert out["fg_hz"] == pytest.approx(1e3, rel=0.02)     # a factor of 2 off would fail
    out = sfreg.ac_figures(F, one_pole(400.0), one_pole(400.0))
    assert out["fg_hz"] == pytest.approx(400.0, rel=0.02)


def test_decade_transfer_in_db():
    out = sfreg.ac_figures(F, one_pole(1e3, 0.5), one_pole(1e3))
    assert out["tf_db_100"] == pytest.approx(20 * np.log10(0.5 / abs(1 + 0.1j)), abs=0.05)
    assert out["tf_db_100k"] == pytest.approx(20 * np.log10(0.5 / 100), abs=0.1)
    assert out["tf_db_100m"] < out["tf_db_1m"] < out["tf_db_1k"]


def test_pole_read_from_the_gate_not_from_vreg():
    # vreg with a pole at 10 kHz, the gate at 300 Hz: fg is the gate's, in both orders
    a = sfreg.ac_figures(F, one_pole(1e4), one_pole(300.0))
    b = sfreg.ac_figures(F, one_pole(300.0), one_pole(1e4))
    assert a["fg_hz"] == pytest.approx(300.0, rel=0.02)
    assert b["fg_hz"] == pytest.approx(1e4, rel=0.02)


def test_missing_or_garbled_sweep_fails():
    with pytest.raises(ValueError):
        sfreg.ac_figures([], [], [])
    with pytest.raises(ValueError):
        sfreg.ac_figures(F[::-1], one_pole(1e3), one_pole(1e3))          # not increasing
    bad = one_pole(1e3)
    bad[40] = np.nan
    with pytest.raises(ValueError):
        sfreg.ac_figures(F, bad, one_pole(1e3))
    with pytest.raises(ValueError):
        sfreg.ac_figures(F[F < 1e7], one_pole(1e3)[F < 1e7], one_pole(1e3)[F < 1e7])   # no 100 MHz
    with pytest.raises(ValueError):
        sfreg.ac_figures(F, one_pole(1e3), np.ones_like(F))               # no pole in the sweep


# --- the start's settling time (start_time) --------------------------------------------------------

def start_wave(t_en=1e-9, tau=10e-9, final=0.45, overshoot=0.0, t_end=200e-9, dt=5e-12):
    """en rising at t_en (20 ps edge at 0.7 V); vreg from 0 towards `final` with time constant tau,
    with an optional bump of `overshoot` volts (decaying with 3 tau) on top."""
    t = np.arange(0, t_end + dt / 2, dt)
    en = np.clip((t - t_en) / 20e-12, 0, 1) * 0.7
    u = np.clip(t - t_en, 0, None)
    vreg = final * (1 - np.exp(-u / tau)) + overshoot * (u / tau) * np.exp(-u / (3 * tau))
    return t, vreg, en, np.full_like(t, 0.7)


def test_start_time_known_answer():
    t, vreg, en, vdd = start_wave()
    # 1 % of the final value: ln(100) time constants after en, the 1 ns mean lagging by about 0.5 ns
    want = 10e-9 * np.log(100) + 0.5e-9
    got = sfreg.start_time(t, vreg, en, vdd, 0.45, 20e-9)
    assert got == pytest.approx(want * 1e6, abs=0.002)           # a factor of 2 in tau would fail
    slow = sfreg.start_time(*start_wave(tau=20e-9), 0.45, 20e-9)
    assert slow == pytest.approx(2 * want * 1e6 - 0.0005, abs=0.003)


def test_start_time_reads_an_overshoot_as_outside():
    t, vreg, en, vdd = start_wave(overshoot=0.05)
    plain = sfreg.start_time(*start_wave(), 0.45, 20e-9)
    over = sfreg.start_time(t, vreg, en, vdd, 0.45, 20e-9)
    assert over > plain + 0.02                                     # the bump above the band counts
    # a wave rising towards 0.45 V enters the band of a final value read 3 mV low sooner
    t, vreg, en, vdd = start_wave()
    assert sfreg.start_time(t, vreg, en, vdd, 0.447, 20e-9) < plain < sfreg.start_time(t, vreg, en, vdd, 0.452, 20e-9)


def test_start_time_none_when_not_settled_for_the_hold():
    t, vreg, en, vdd = start_wave(tau=40e-9, t_end=200e-9)       # within 1 % only at 185 ns
    assert sfreg.start_time(t, vreg, en, vdd, 0.45, 20e-9) is None
    assert sfreg.start_time(t, vreg, en, vdd, 0.45, 10e-9) is not None


def test_start_time_refuses_a_missing_en_or_an_already_settled_vreg():
    t, vreg, en, vdd = start_wave()
    with pytest.raises(ValueError):
        sfreg.start_time(t, vreg, np.zeros_like(t), vdd, 0.45, 20e-9)          # en never rises
    with pytest.raises(ValueError):
        sfreg.start_time(t, np.full_like(t, 0.45), en, vdd, 0.45, 20e-9)       # nothing to time
