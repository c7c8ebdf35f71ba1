#!/usr/bin/env python3
"""Flow bench: the loop's logic through the kit's stock OpenROAD flow (flow/run.sh), read from its reports.

No corner bears on it (signoff: no_corners): the flow times the slow and fast library corners itself
(flow/config.mk: CORNERS = slow fast, with ASAP7's WC and BC Liberty; flow/pll_ctrl.sdc: a 5 % derate,
early and late). Run as `python3 benches/flow.py` from anywhere; the flow works in build/flow.

Steps:
  1. Checks that flow/pll_ctrl.sdc times the fast counter's clock (ckdiv) at least as fast as the
     logic's rate (benches/model.py's cnt_fmax).
  2. Runs flow/run.sh (synthesis to the routed block and its final report) under a time bound.
  3. Reads the flow's own reports in build/flow:
     reports/.../6_corners.rpt  OpenSTA's worst path of each path group at each corner, setup and
                                hold, on the routed block's extracted parasitics (flow/corner_report.tcl)
     logs/.../5_2_route.log     the detailed router's count of violations after its last iteration
     reports/.../5_route_drc.rpt  the detailed router's violation report (one entry a violation)
     logs/.../6_report.log      OpenROAD's report_design_area in the final report

Prints `setup_slack_ns = X` and `hold_slack_ns = X` (each the worst over the slow and fast corners),
the same at each corner (`setup_slack_slow_ns` and so on), `route_violations = N`, `area_um2 = X`
(the routed block's standard-cell area, fill cells excluded, OpenROAD's "Design area") and
`flow_minutes = X` (the flow's wall time). A missing or garbled report, a failed or timed-out flow,
or a clock slower than the logic's rate exits non-zero before any figure is printed.
"""

import importlib.util
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "flow/run.sh"
SDC = ROOT / "flow/pll_ctrl.sdc"
WORK = ROOT / "build/flow"
STAGE = Path("asap7/pll_ctrl/base")          # PLATFORM/DESIGN_NICKNAME/FLOW_VARIANT (flow/config.mk)
CORNERS = ("slow", "fast")                   # CORNERS in flow/config.mk
TIMEOUT_S = float(os.environ.get("FLOW_TIMEOUT_S", 65 * 60))   # below the bench's 70 minutes in signoff/pll.toml

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_UNIT = re.compile(rf"^time_unit_s\s+({_NUM})\s*$")
_SECTION = re.compile(r"^corner\s+(\S+)\s+(setup|hold)\s*$")
_SLACK = re.compile(rf"^\s*({_NUM})\s+slack\s+\((MET|VIOLATED)\)\s*$")
_SLACK_WORD = re.compile(r"(?:^|\s)slack\s+\(")
_PATH_CORNER = re.compile(r"^Corner:\s+(\S+)\s*$")
_VIOL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\d+)\s*\.?\s*$")
_DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
_AREA = re.compile(rf"^Design area\s+({_NUM})\s+um\^2\s+({_NUM})% utilization\.\s*$")
_PERIOD = re.compile(rf"^\s*set\s+ckdiv_period\s+({_NUM})\s*(?:;.*|#.*)?$", re.M)


class BenchError(RuntimeError):
    """A flow that failed, or a report that is missing or can't be read. Never a result."""


# ------------------------------------------------------------------------------------------------
# Parsers of the flow's reports (tests/test_flow_reports.py)

def parse_corners(text, corners=CORNERS):
    """Read 6_corners.rpt. Returns {corner: {"setup": ns, "hold": ns}}, each the worst (least) slack of
    that corner's paths. The time unit comes from the report's `time_unit_s` line. Raises BenchError
    when the unit is missing, a section is repeated or names an unknown check, a section holds no
    slack or a path of another corner, a slack can't be read, or a corner of `corners` or one of its
    two checks is missing."""
    unit, found, section = None, {}, None
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip():
            continue
        m = _UNIT.match(line)
        if m:
            if unit is not None:
                raise BenchError("6_corners.rpt: two time_unit_s lines")
            unit = float(f"{float(m.group(1)):.6g}")   # OpenSTA prints a float32: 9.99999996e-13
            if not 1e-15 <= unit <= 1.0:
                raise BenchError(f"6_corners.rpt: time unit {unit} s is not a time unit")
            continue
        m = _SECTION.match(line)
        if m:
            section = (m.group(1), m.group(2))
            if section in found:
                raise BenchError(f"6_corners.rpt: corner {section[0]} {section[1]} twice")
            found[section] = []
            continue
        if section is None:
            continue
        m = _PATH_CORNER.match(line)
        if m and m.group(1) != section[0]:
            raise BenchError(f"6_corners.rpt: a path of corner {m.group(1)} under corner {section[0]}")
        if _SLACK_WORD.search(line):
            m = _SLACK.match(line)
            if not m:
                raise BenchError(f"6_corners.rpt: garbled slack line: {line!r}")
            value = float(m.group(1))
            if value != 0 and (value < 0) != (m.group(2) == "VIOLATED"):
                raise BenchError(f"6_corners.rpt: slack and verdict disagree: {line!r}")
            found[section].append(value)
    if unit is None:
        raise BenchError("6_corners.rpt: no time_unit_s line")
    result = {}
    for corner in corners:
        result[corner] = {}
        for check in ("setup", "hold"):
            values = found.get((corner, check))
            if values is None:
                raise BenchError(f"6_corners.rpt: no section for corner {corner} {check}")
            if not values:
                raise BenchError(f"6_corners.rpt: no path in corner {corner} {check}")
            result[corner][check] = min(values) * unit * 1e9
    extra = {c for c, _ in found} - set(corners)
    if extra:
        raise BenchError(f"6_corners.rpt: corners not in the flow's list: {sorted(extra)}")
    return result


def worst(per_corner, check):
    """The worst (least) slack of a check over the corners, ns."""
    return min(v[check] for v in per_corner.values())


def parse_route_violations(log_text, drc_text):
    """The detailed router's violations after its last iteration: the last DRT-0199 count of the
    route log, which the violation report (one `violation type:` entry a violation) must equal.
    Raises BenchError when the log has no count, the report has lines but no entry, or the two
    disagree."""
    counts = [int(m.group(1)) for m in map(_VIOL.search, log_text.splitlines()) if m]
    if not counts:
        raise BenchError("5_2_route.log: no count of violations (DRT-0199)")
    n = counts[-1]
    entries = len(_DRC_ENTRY.findall(drc_text))
    if drc_text.strip() and not entries:
        raise BenchError("5_route_drc.rpt: lines but no violation entry")
    if entries != n:
        raise BenchError(f"5_route_drc.rpt lists {entries} violations, the route log's last count is {n}")
    return n


def parse_area(text):
    """The standard-cell area (um^2, fill cells excluded) of the last `Design area` line of the final
    report's log. Raises BenchError when there is none or it is not a positive area."""
    found = None
    for line in text.splitlines():
        if line.startswith("Design area"):
            m = _AREA.match(line.rstrip())
            if not m:
                raise BenchError(f"6_report.log: garbled area line: {line!r}")
            found = float(m.group(1))
    if found is None:
        raise BenchError("6_report.log: no Design area line")
    if found <= 0:
        raise BenchError(f"6_report.log: area {found} um^2")
    return found


def sdc_ckdiv_period_ps(text):
    """The fast counter's clock period in ps as the SDC sets it (`set ckdiv_period X`)."""
    found = _PERIOD.findall(text)
    if len(found) != 1:
        raise BenchError(f"flow/pll_ctrl.sdc: {len(found)} ckdiv_period settings, not one")
    return float(found[0])


# ------------------------------------------------------------------------------------------------
# The run

def _cnt_fmax_hz():
    """The rate the logic's fast counter is timed to (benches/model.py's cnt_fmax)."""
    spec = importlib.util.spec_from_file_location("bench_model", ROOT / "benches/model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.cnt_fmax()


def _read(path):
    if not path.is_file():
        raise BenchError(f"{path.relative_to(ROOT)}: missing")
    return path.read_text(errors="replace")


def run_flow(timeout_s=TIMEOUT_S):
    """flow/run.sh in its own process group, killed whole at the time bound. Returns wall seconds."""
    t0 = time.time()
    proc = subprocess.Popen(["bash", str(RUN)], cwd=ROOT, start_new_session=True,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    try:
        _, err = proc.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        proc.communicate()
        raise BenchError(f"the flow ran past {timeout_s / 60:.0f} minutes (killed)")
    if proc.returncode != 0:
        log = WORK / "flow.log"
        tail = "".join(log.read_text(errors="replace").splitlines(True)[-25:]) if log.is_file() else ""
        raise BenchError(f"flow/run.sh exited {proc.returncode}\n{err}{tail}")
    return time.time() - t0


def main():
    period = sdc_ckdiv_period_ps(_read(SDC))
    fmax = _cnt_fmax_hz()
    if period > 1e12 / fmax + 0.5:
        raise BenchError(f"flow/pll_ctrl.sdc times ckdiv at {period} ps, slower than the logic's "
                         f"{fmax / 1e9:.3f} GHz ({1e12 / fmax:.1f} ps)")
    wall = run_flow()
    corners = parse_corners(_read(WORK / "reports" / STAGE / "6_corners.rpt"))
    viol = parse_route_violations(_read(WORK / "logs" / STAGE / "5_2_route.log"),
                                  _read(WORK / "reports" / STAGE / "5_route_drc.rpt"))
    area = parse_area(_read(WORK / "logs" / STAGE / "6_report.log"))
    lines = [f"setup_slack_ns = {worst(corners, 'setup'):.4f}",
             f"hold_slack_ns = {worst(corners, 'hold'):.4f}"]
    for c in CORNERS:
        lines += [f"setup_slack_{c}_ns = {corners[c]['setup']:.4f}",
                  f"hold_slack_{c}_ns = {corners[c]['hold']:.4f}"]
    lines += [f"route_violations = {viol}", f"area_um2 = {area:.1f}", f"flow_minutes = {wall / 60:.1f}"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"flow bench: {e}", file=sys.stderr)
        sys.exit(1)
