"""The logic bench's own helpers (benches/logic.py) and the law its test bench judges by.

Known answers, both orders of the worst, and garbled or missing output that must fail. The law test
runs the test bench's case 0 (prints the law's expectations, checks nothing) in Icarus against
numbers worked out here from the model's equations (dco_rnm's header).
"""

import importlib.util
import math
import subprocess

import pytest

from model import spice

ROOT = spice.ROOT
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
lb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lb)

GOOD = """\
some model line
CHECK 4.offset.lock_falls PASS lock fell within 192 cycles of the offset
CHECK 4.offset.slipped FAIL 0 slips in 20 us
FIGURE 4.offset slips 0
END 4 checks 2 failures 1
"""


def test_parse_known_answer():
    r = lb.parse_case(GOOD, 4)
    assert [c[0] for c in r["checks"]] == ["offset.lock_falls", "offset.slipped"]
    assert [c[1] for c in r["checks"]] == [True, False]
    assert r["failures"] == 1
    assert r["figures"] == {"offset.slips": 0.0}


@pytest.mark.parametrize("text", [
    GOOD.replace("END 4 checks 2 failures 1\n", ""),                 # stopped before its end
    GOOD.replace("failures 1", "failures 0"),                         # END disagrees with the lines
    GOOD.replace("checks 2", "checks 3"),
    GOOD.replace(" PASS ", " PAS "),                                  # garbled result word
    GOOD.replace("CHECK 4.offset.slipped", "CHECK 5.offset.slipped"),  # another case's line
    GOOD.replace("slips 0", "slips zero"),                            # figure not a number
    GOOD.replace("slips 0", "slips nan"),
    GOOD + "CHECK 4.late PASS after the end\n",                       # a line after END
    "END 4 checks 0 failures 0\n",                                    # no check ran
    "",                                                               # no output at all
])
def test_parse_garbled_or_missing_fails(text):
    with pytest.raises(lb.BenchError):
        lb.parse_case(text, 4)


def test_worst_both_orders():
    assert lb.worst({"n12": 2.9, "n16": 3.5}) == ("n16", 3.5)
    assert lb.worst({"n16": 3.5, "n12": 2.9}) == ("n16", 3.5)
    assert lb.worst({"n12": 3.5, "n16": 2.9}) == ("n12", 3.5)
    with pytest.raises(lb.BenchError):
        lb.worst({})


def test_cold_lock_times_reads_only_lock_figures():
    r = {"figures": {"n12.lock_us": 2.5, "n14.lock_us": 3.25, "n14.count": 14.0}}
    assert lb.cold_lock_times(r) == {"n12": 2.5, "n14": 3.25}


def test_join_parts_adds_up():
    a = lb.parse_case(GOOD, 4)
    b = lb.parse_case(GOOD.replace("offset", "other"), 4)
    j = lb.join_parts([a, b])
    assert len(j["checks"]) == 4 and j["failures"] == 2
    assert set(j["figures"]) == {"offset.slips", "other.slips"}


def test_read_reset():
    assert lb.read_reset("iverilog ...\nreset_x = 0\n") == 0
    assert lb.read_reset("reset_x = 7\nmake: *** [reset-test] Error 1\n") == 7
    for bad in ("", "reset_x = \n", "reset_x = 0\nreset_x = 0\n", "reset_x = -1\n"):
        with pytest.raises(lb.BenchError):
            lb.read_reset(bad)


BASE = "# base\nfref_hz = 250e6   # ref\ndco_p0_s = 1e-10\ndco_p2_s = 5e-14\n"


def test_merge_params_known_answer():
    out = lb.merge_params(BASE, "dco_p2_s = 0.0  # straight line\n", "ff")
    names = dict(lb.read_params(out, "out"))
    assert set(names) == {"fref_hz", "dco_p0_s", "dco_p2_s"}
    lines = out.splitlines()
    assert lines[names["dco_p2_s"]].startswith("dco_p2_s = 0.0")
    assert lines[names["dco_p0_s"]] == "dco_p0_s = 1e-10"


@pytest.mark.parametrize("over", [
    "nokit_param = 1\n",            # not in the base set
    "dco_p2_s = 0\ndco_p2_s = 1\n",  # twice
    "dco_p2_s = zero\n",            # not a number
    "dco_p2_s 0\n",                 # not name = value
    "# nothing\n",                  # replaces nothing
])
def test_merge_params_bad_overrides_fail(over):
    with pytest.raises(lb.BenchError):
        lb.merge_params(BASE, over, "ff")


def test_ff_law_file_merges_into_the_tt_set():
    base = (ROOT / "tests/cases/model_params_tt.txt").read_text()
    out = lb.merge_params(base, lb.FF_LAW.read_text(), lb.FF_LAW.name)
    vals = {}
    for line in out.splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            k, v = (t.strip() for t in line.split("="))
            vals[k] = float(v)
    x_top, x_bot = 0.0, 63 + 127 * vals["dco_rf"]
    assert 1 / vals["dco_p0_s"] == pytest.approx(13.8613e9, rel=1e-4)
    assert 1 / (vals["dco_p0_s"] + vals["dco_p1_s"] * x_bot) == pytest.approx(2.9045e9, rel=1e-4)
    assert x_top == 0.0


# ------------------------------------------------------------------ the law in the test bench

def law(p, band, fine, shift=0.0):
    x = (63 - band) + p["dco_rf"] * (127 - fine) + shift
    f = 1 / (p["dco_p0_s"] + p["dco_p1_s"] * x + p["dco_p2_s"] * x * x)
    return f * (1 + p["dco_kv_per_v"] * (p["reg_vreg0_v"] - p["dco_vreg0_v"]))


def test_bench_law_matches_the_model_equations(tmp_path):
    base = (ROOT / "tests/cases/model_params_tt.txt").read_text()
    p = {}
    for line in base.splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            k, v = (t.strip() for t in line.split("="))
            p[k] = float(v)
    srcs = [ROOT / "tb/pll_ctrl_tb.sv"] + sorted(
        q for q in (ROOT / "model").glob("*.sv") if q.name != "pll_rnm.sv") + sorted((ROOT / "rtl").glob("*.sv"))
    vvp = tmp_path / "tb.vvp"
    b = subprocess.run(["iverilog", "-g2012", "-s", "pll_ctrl_tb", "-o", str(vvp), *map(str, srcs)],
                       capture_output=True, text=True, timeout=300)
    assert b.returncode == 0, b.stdout + b.stderr
    r = subprocess.run(["vvp", "-n", str(vvp), "+tbcase=0", f"+params={ROOT / 'tests/cases/model_params_tt.txt'}"],
                       capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    rows = {}
    for line in r.stdout.splitlines():
        if line.startswith("LAW n "):
            f = line.split()
            rows[int(f[2])] = {f[i]: float(f[i + 1]) for i in range(3, len(f), 2)}
        elif line.startswith("LAW f_63_127"):
            f = line.split()
            tops = {f[i]: float(f[i + 1]) for i in range(1, len(f), 2)}
    assert set(rows) == {12, 14, 16, 18}
    # the law's corners against the formula, tight
    assert tops["f_63_127"] == pytest.approx(law(p, 63, 127), rel=1e-9)
    assert tops["f_0_0"] == pytest.approx(law(p, 0, 0), rel=1e-9)
    assert tops["f_32_64"] == pytest.approx(law(p, 32, 64), rel=1e-9)
    for n, row in rows.items():
        target = n * p["fref_hz"]
        assert row["target_hz"] == pytest.approx(target, rel=1e-9)
        band, fc = int(row["best_band"]), row["fine_c"]
        # fine_c gives the target in its band (a swapped sign or a wrong scale would miss by far)
        assert law(p, band, fc) == pytest.approx(target, rel=2e-6)
        # and it is the reachable band nearest mid-scale
        def fine_in(b):
            lo, hi = -400.0, 600.0
            for _ in range(100):
                mid = (lo + hi) / 2
                lo, hi = (mid, hi) if law(p, b, mid) < target else (lo, mid)
            return lo
        cands = {b: fine_in(b) for b in range(64)}
        reach = {b: c for b, c in cands.items() if 0 <= c <= 127}
        assert band == min(reach, key=lambda b: abs(reach[b] - 64))
        assert fc == pytest.approx(reach[band], abs=1e-3)
        # b_lo: the highest band whose fine 64 runs at or below the target
        assert int(row["b_lo"]) == max(b for b in range(64) if law(p, b, 64) <= target)
        # the shift that puts the target at band 32, fine 64
        assert law(p, 32, 64, row["shift_band32"]) == pytest.approx(target, rel=2e-6)
    # known figures of the tt law (datasheet's band 49 near 4 GHz)
    assert int(rows[16]["best_band"]) == 49
    assert not math.isnan(rows[16]["fine_c"])
