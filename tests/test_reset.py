"""The logic's reset test (make reset-test, tb/pll_ctrl_reset_tb.sv): it reads 0 unknown output bits
on the product's RTL, and a count above 0 on a copy with a deliberate test bug (the frequency
counter's flops without their reset, tests/faults/reset_fcount_no_reset.patch)."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic as lb  # noqa: E402

PATCH = ROOT / "tests/faults/reset_fcount_no_reset.patch"


def _copy(tmp_path):
    dst = tmp_path / "tree"
    for part in ("rtl", "tb"):
        shutil.copytree(ROOT / part, dst / part)
    shutil.copy(ROOT / "Makefile", dst / "Makefile")
    return dst


def _reset_x(tree):
    proc = subprocess.run(["make", "--no-print-directory", "-C", str(tree), "reset-test"],
                          capture_output=True, text=True, timeout=300)
    return lb.read_reset(proc.stdout + proc.stderr)


def test_product_has_no_unknown_output_after_reset(tmp_path):
    assert _reset_x(_copy(tmp_path)) == 0


def test_counter_without_reset_is_caught(tmp_path):
    tree = _copy(tmp_path)
    text = PATCH.read_text()
    assert "deliberate test bug" in text.splitlines()[0].lower()
    proc = subprocess.run(["patch", "-p1", "-d", str(tree)], input=text, capture_output=True,
                          text=True, timeout=60)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert _reset_x(tree) > 0
