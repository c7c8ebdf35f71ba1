"""The flow bench's readers of the flow's reports (benches/flow.py).

Inputs in tests/cases/flow/, written in the reports' formats: OpenSTA's report_checks sections of
flow/corner_report.tcl, the detailed router's log and violation report, the final report's area line.
Known answers (a factor of 2 or a swapped sign shows), both orders wherever the bench picks a worst
(the corner and the path group), and missing or garbled reports, which must fail.
"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
fb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fb)


def case(name):
    return (CASES / name).read_text()


# ---- corners: setup and hold slack -----------------------------------------------------------

def test_corners_slow_setup_fast_hold():
    """ps report; the worse path of a section comes second (slow setup, slow and fast hold) or first
    (fast setup); slow has the worse setup, a negative one, fast the worse hold."""
    c = fb.parse_corners(case("corners_slow_setup.rpt"))
    assert c["slow"]["setup"] == pytest.approx(-0.131343, abs=1e-6)
    assert c["slow"]["hold"] == pytest.approx(0.048772, abs=1e-6)
    assert c["fast"]["setup"] == pytest.approx(0.127422, abs=1e-6)
    assert c["fast"]["hold"] == pytest.approx(0.018843, abs=1e-6)
    assert fb.worst(c, "setup") == pytest.approx(-0.131343, abs=1e-6)
    assert fb.worst(c, "hold") == pytest.approx(0.018843, abs=1e-6)


def test_corners_fast_setup_slow_hold_in_ns():
    """The other order of corners, in a report whose time unit is the ns: the unit is read, not
    assumed; a negative hold slack keeps its sign."""
    c = fb.parse_corners(case("corners_fast_setup_ns.rpt"))
    assert c["slow"]["setup"] == pytest.approx(0.300, abs=1e-9)
    assert c["fast"]["setup"] == pytest.approx(0.212, abs=1e-9)
    assert c["slow"]["hold"] == pytest.approx(-0.006, abs=1e-9)
    assert c["fast"]["hold"] == pytest.approx(0.030, abs=1e-9)
    assert fb.worst(c, "setup") == pytest.approx(0.212, abs=1e-9)
    assert fb.worst(c, "hold") == pytest.approx(-0.006, abs=1e-9)


@pytest.mark.parametrize("name", ["corners_truncated.rpt", "corners_no_paths.rpt",
                                  "corners_garbled_slack.rpt"])
def test_corners_bad_reports_fail(name):
    with pytest.raises(fb.BenchError):
        fb.parse_corners(case(name))


def test_corners_without_unit_fail():
    text = "\n".join(l for l in case("corners_slow_setup.rpt").splitlines() if not l.startswith("time_unit_s"))
    with pytest.raises(fb.BenchError):
        fb.parse_corners(text)


def test_corners_path_of_another_corner_fails():
    text = case("corners_slow_setup.rpt").replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(fb.BenchError):
        fb.parse_corners(text)


def test_corners_verdict_against_sign_fails():
    text = case("corners_slow_setup.rpt").replace("-131.343   slack (VIOLATED)", "-131.343   slack (MET)")
    with pytest.raises(fb.BenchError):
        fb.parse_corners(text)


def test_corners_empty_fails():
    with pytest.raises(fb.BenchError):
        fb.parse_corners("")


# ---- detailed-routing violations ---------------------------------------------------------------

def test_route_clean():
    """The last count (0), not the first (1581) nor the largest."""
    assert fb.parse_route_violations(case("route_clean.log"), case("route_clean_drc.rpt")) == 0


def test_route_left():
    """The last count (2), after a 0: neither the least nor the largest."""
    assert fb.parse_route_violations(case("route_left.log"), case("route_left_drc.rpt")) == 2


def test_route_crashed_log_fails():
    with pytest.raises(fb.BenchError):
        fb.parse_route_violations(case("route_crashed.log"), case("route_clean_drc.rpt"))


@pytest.mark.parametrize("log, rpt", [("route_clean.log", "route_left_drc.rpt"),
                                      ("route_left.log", "route_clean_drc.rpt")])
def test_route_report_disagrees_fails(log, rpt):
    with pytest.raises(fb.BenchError):
        fb.parse_route_violations(case(log), case(rpt))


def test_route_garbled_report_fails():
    with pytest.raises(fb.BenchError):
        fb.parse_route_violations(case("route_clean.log"), "Error: Fail to open DRC report file\n")


# ---- area ----------------------------------------------------------------------------------------

def test_area_last_line():
    """The final report's last area line (926.5), not an earlier one (893) nor the core with fill."""
    assert fb.parse_area(case("report_area.log")) == pytest.approx(926.5)


@pytest.mark.parametrize("text", ["", "Design area 926 um^2\n"])
def test_area_missing_fails(text):
    with pytest.raises(fb.BenchError):
        fb.parse_area(text)


def test_area_garbled_fails():
    with pytest.raises(fb.BenchError):
        fb.parse_area(case("report_area_garbled.log"))


# ---- the SDC's fast-counter clock --------------------------------------------------------------

def test_sdc_ckdiv_period():
    assert fb.sdc_ckdiv_period_ps("set ckdiv_period 416.0\n") == pytest.approx(416.0)
    assert fb.sdc_ckdiv_period_ps("set ckdiv_period 0.416   ;# ns\n") == pytest.approx(0.416)
    with pytest.raises(fb.BenchError):
        fb.sdc_ckdiv_period_ps("create_clock -name ckdiv -period 416 [get_ports ckdiv]\n")
    with pytest.raises(fb.BenchError):
        fb.sdc_ckdiv_period_ps("set ckdiv_period 416\nset ckdiv_period 400\n")


def test_committed_sdc_times_ckdiv_at_the_logics_rate():
    """flow/pll_ctrl.sdc times ckdiv no slower than 1 / cnt_fmax, and within 5 % of it."""
    period = fb.sdc_ckdiv_period_ps((ROOT / "flow/pll_ctrl.sdc").read_text())
    target = 1e12 / fb._cnt_fmax_hz()
    assert 0.95 * target <= period <= target + 0.5
