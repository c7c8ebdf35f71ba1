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
