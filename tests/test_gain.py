"""The final gear's gain scale (rtl/pll_gain.sv) on known answers: r = 26 x dc / de (Q2.6, rounded,
clamped to 16..255), Kp_eff = Kp_lo x r / 64 rounded (0 stays 0, else at least 1); a jump keeps r = 64."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def _run(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    vvp = tmp_path / "gain.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-s", "gain_tb", "-o", str(vvp), str(ROOT / "tests/cases/gain_tb.sv"),
                           str(ROOT / "rtl/pll_gain.sv")], capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120).stdout
    rows = {}
    for ln in out.splitlines():
        if "->" in ln:
            left, right = ln.split("->")
            rows[left.strip()] = tuple(int(x) for x in right.split())
    return rows


def test_gain_scale_known_answers(tmp_path):
    rows = _run(tmp_path)
    want = {
        "RESET": (64, 3, 3),
        "R 99 40 3 3": (64, 3, 3),
        "R 99 20 3 3": (129, 6, 6),
        "R 99 80 3 3": (32, 2, 2),        # 1.5 rounds to 2
        "R 99 10 3 3": (255, 12, 12),
        "R 99 200 3 3": (16, 1, 1),       # 0.75 rounds to 1
        "R 99 0 3 3": (255, 12, 12),
        "R 63 24 3 3": (68, 3, 3),
        "R 99 20 0 3": (129, 0, 6),
        "R 99 200 1 1": (16, 1, 1),
        "KEEP": (64, 1, 1),
    }
    assert rows == want
