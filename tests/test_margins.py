"""docs/margins.py: the datasheet's margin table from a sign-off run's values."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("margins", ROOT / "docs/margins.py")
margins = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(margins)


def test_margin_signs_for_lower_and_upper_limits():
    assert margins.margin(3.15, None, 4.0) == pytest.approx(0.85)        # at most 4: 0.85 to spare
    assert margins.margin(4.3, None, 4.0) == pytest.approx(-0.3)         # missed: negative
    assert margins.margin(4.614, 4.5, None) == pytest.approx(0.114)      # at least 4.5
    assert margins.margin(45.0, 46.0, 54.0) == pytest.approx(-1.0)       # two limits: the nearer one
    assert margins.margin(53.5, 46.0, 54.0) == pytest.approx(0.5)
    assert margins.margin(None, 46.0, 54.0) is None
    with pytest.raises(ValueError):
        margins.margin(1.0, None, None)


def test_table_reads_values_and_the_doubled_wire_twin(tmp_path):
    f = tmp_path / "values.csv"
    f.write_text("row,where,value,unit,netlist\nr,tt,3.0,us,schematic\nr,ff,4.5,us,schematic\n"
                 "r_2x_wire,tt cwire=3e-16,3.5,us,schematic\n")
    spec = [("r", "b.x", None, 4.0, "us", False, ("tt", "ss", "ff")),
            ("r_2x_wire", "b.x", None, 4.0, "us", True, ("tt", "ss", "ff")),
            ("t", "b.y", 1.0, None, "", False, ("tt",))]
    text = margins.table(margins.read_values(f), spec, "a run")
    line = [x for x in text.splitlines() if x.startswith("| r |")][0]
    assert "3 (+1)" in line and "4.5 (-0.5)" in line and "3.5 (+0.5)" in line
    assert line.count("not measured") == 3                                  # ss, and the twin at ss and ff
    t = [x for x in text.splitlines() if x.startswith("| t |")][0]
    assert t.count("not measured") == 1 and t.count(" - ") >= 5             # bound at tt only, no twin


def test_garbled_values_fail(tmp_path):
    f = tmp_path / "values.csv"
    f.write_text("name;value\nr;3\n")
    with pytest.raises(ValueError):
        margins.read_values(f)
    f.write_text("row,where,value\nr,tt,abc\n")
    with pytest.raises(ValueError):
        margins.read_values(f)
