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
