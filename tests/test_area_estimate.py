"""Tests of the area estimate (docs/area_estimate.py): a netlist with a known answer, values and
garbled netlists."""

import importlib.util
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
_spec = importlib.util.spec_from_file_location("area_estimate", HERE.parent / "docs/area_estimate.py")
ae = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ae)


def test_known_netlist():
    t = ae.cell_area(HERE / "cases/area_small.sp", "top")
    # devices: 2 fins at l 20 nm, 2 x 3 fins at l 100 nm, 2 x 4 fins at l 20 nm (the two leaves)
    assert t["devices"] == 5
    assert t["fins"] == 2 + 6 + 8
    dev = (2 * 27e-9 * 2 * 54e-9) + (6 * 27e-9 * 2 * 134e-9) + (8 * 27e-9 * 2 * 54e-9)
    assert t["device_m2"] == pytest.approx(dev, rel=1e-9)
    # capacitors: 1 pF and two 2 fF leaves; the wire load is left out
    assert t["cap_f"] == pytest.approx(1.004e-12, rel=1e-9)
    assert t["cap_m2"] == pytest.approx(1.004e-12 / 55e-3, rel=1e-9)
    assert t["area_m2"] == pytest.approx(2 * dev + 1.004e-12 / 55e-3, rel=1e-9)
    assert t["res"] == [pytest.approx(1500.0)]


def test_corner_factor_reaches_the_capacitors():
    t1 = ae.cell_area(HERE / "cases/area_small.sp", "top")
    t2 = ae.cell_area(HERE / "cases/area_small.sp", "top", {"kc": 2.0})
    assert t2["cap_f"] == pytest.approx(1e-12 + 2 * 4e-15, rel=1e-9)
    assert t2["cap_f"] > t1["cap_f"]


def test_values():
    assert ae.value("{13.604f*kc}", {"kc": 1.0}) == pytest.approx(13.604e-15)
    assert ae.value("{7.5Meg*kr}", {"kr": 1.0}) == pytest.approx(7.5e6)
    assert ae.value("{0.831k/8*kr}", {"kr": 1.0}) == pytest.approx(103.875)
    assert ae.value("20n", {}) == pytest.approx(20e-9)
    assert ae.value("1meg", {}) == pytest.approx(1e6)
    assert ae.value("1m", {}) == pytest.approx(1e-3)


def test_refuses_garbled_netlists(tmp_path):
    bad = {"no_ends": ".subckt top a\nC1 a 0 1p\n",
           "no_nfin": ".subckt top a\nN1 a a 0 0 nmos_lvt l=20n\n.ends\n",
           "unknown_sub": ".subckt top a\nX1 a nothere\n.ends\n",
           "bad_value": ".subckt top a\nC1 a 0 {__import__('os')}\n.ends\n",
           "unread_element": ".subckt top a\nQ1 a a a npn\n.ends\n"}
    for name, text in bad.items():
        p = tmp_path / f"{name}.sp"
        p.write_text(text)
        with pytest.raises(ae.AreaError):
            ae.cell_area(p, "top")
    with pytest.raises(ae.AreaError):
        ae.cell_area(HERE / "cases/area_small.sp", "missing")
