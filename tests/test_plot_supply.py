"""Tests of the supply-ripple plot's readers (benches/plot_supply.py): known answers, garbled input."""

import importlib.util
from pathlib import Path

import pytest

_spec = importlib.util.spec_from_file_location("plot_supply", Path(__file__).resolve().parents[1] / "benches/plot_supply.py")
ps = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ps)


def _log(tmp_path, text):
    p = tmp_path / "command.log"
    p.write_text(text)
    return p


def test_reads_held_and_lost_sines(tmp_path):
    text = "# a comment = 3\n" + "".join(
        f"sup_sine_{k}_held = {1 if k != '1mhz' else 0}\n" for k, _ in ps.SINES) + "".join(
        f"sup_sine_{k}_pp_ps = {i + 0.5}\n" for i, (k, _) in enumerate(ps.SINES) if k != "1mhz")
    pts = ps.sine_points(ps.read_printed(_log(tmp_path, text)))
    assert pts == [(1e4, 0.5), (1e5, 1.5), (1e6, None), (1e7, 3.5), (1e8, 4.5)]


def test_refuses_a_missing_flag_a_garbled_flag_and_a_held_sine_without_its_figure(tmp_path):
    full = {f"sup_sine_{k}_held": 1.0 for k, _ in ps.SINES} | {f"sup_sine_{k}_pp_ps": 1.0 for k, _ in ps.SINES}
    for bad in ({k: v for k, v in full.items() if k != "sup_sine_10mhz_held"},
                {**full, "sup_sine_10mhz_held": 0.5},
                {k: v for k, v in full.items() if k != "sup_sine_100khz_pp_ps"}):
        with pytest.raises(ValueError):
            ps.sine_points(bad)


def test_refuses_a_missing_or_empty_log(tmp_path):
    with pytest.raises(FileNotFoundError):
        ps.read_printed(tmp_path / "none.log")
    with pytest.raises(ValueError):
        ps.read_printed(_log(tmp_path, "model bench failed: no lock\n"))
