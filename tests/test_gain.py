"""The gain measure and the scaled gains (rtl/pll_gain.sv) on known answers.

r = 26 x dc / de rounded, clamped to 16..255 (de = 0: 255). Kp_eff = Kp x r / 2 and Ki_eff = Ki x r / 64,
both in 1/256 LSB, rounded half up; Ki_eff at least 1 unless Ki = 0."""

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


def test_gain_measure_known_answers(tmp_path):
    rows = _run(tmp_path)
    measured = {k: v for k, v in rows.items() if k.startswith("M ") or k == "RESET"}
    assert measured == {
        "RESET": (64, 0),
        "M 96 39": (64, 11),      # tt: 2496 / 39 = 64.0
        "M 96 20": (125, 11),     # twice the LSB's gain halved: 124.8
        "M 96 78": (32, 11),      # twice the gain: 32.0
        "M 96 9": (255, 11),      # 277, clamped
        "M 96 160": (16, 11),     # 15.6, clamped
        "M 96 0": (255, 1),       # no gain seen
        "M 64 26": (64, 11),      # the other pair of codes: 1664 / 26 = 64.0
        "M 64 84": (20, 11),      # 19.8 rounds up
    }


def test_scaled_gains_known_answers(tmp_path):
    rows = _run(tmp_path)
    gains = {k: v for k, v in rows.items() if k.startswith("G ")}
    assert gains == {
        # r Kp_hi Ki_hi Kp_lo Ki_lo -> Kp_hi Ki_hi Kp_lo Ki_lo, 1/256 LSB
        "G 64 64 64 3 3": (2048, 64, 96, 3),
        "G 32 64 64 3 3": (1024, 32, 48, 2),          # Ki_lo 1.5 rounds to 2
        "G 128 64 64 3 3": (4096, 128, 192, 6),
        "G 16 64 64 1 1": (512, 16, 8, 1),            # Ki_lo 0.25 held at 1
        "G 255 255 255 255 255": (32513, 1016, 32513, 1016),
        "G 100 64 64 0 0": (3200, 100, 0, 0),         # 0 stays 0
    }
