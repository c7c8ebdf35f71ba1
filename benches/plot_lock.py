"""Generates docs/lock-transient-tt.png: the closed loop's lock transient on transistors at tt.

Reads the waveforms that benches/loop.py's whole run wrote (default build/runs/loop-whole/tt/whole.dat,
the run folder of `make loop-whole`) and plots, against reference cycles from the jump to tracking, the
phase error (fb's nearest rising edge minus ref's rising edge, both at vdd/2) and its running mean.
Schematic figures from that run. Needs matplotlib.
Usage: python3 benches/plot_lock.py [DATA] [OUT] [T_JUMP]
T_JUMP is the jump's reference edge in seconds, the bench's T_JUMP by default; the committed PNG came
from the whole run of 2026-12-21, whose bench wrote its first register one edge later: 16.5e-9.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from model import measure, spice  # noqa: E402


def main():
    data = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/runs/loop-whole/tt/whole.dat"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "docs/lock-transient-tt.png"
    t_jump = float(sys.argv[3]) if len(sys.argv) > 3 else loop.T_JUMP
    d = spice.read_wrdata(data)
    t = d["time"]
    vdd = float(np.mean(d["v(vdd)"]))
    ref = measure.crossings(t, d["v(ref)"], vdd / 2, "rise", min_count=3)
    fb = measure.crossings(t, d["v(fb)"], vdd / 2, "rise", min_count=3)
    ref = ref[ref > t_jump]
    e = loop.phase_errors(ref, fb)
    cyc = (ref - t_jump) * loop.FREF
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    a1.plot(cyc, e * 1e12, ".-", ms=2, lw=0.6)
    a1.axvline(loop.HI_LEN, color="0.5", lw=0.8, ls="--")
    a1.axvline(loop.MAX_TRACK_CYCLES, color="0.5", lw=0.8, ls=":")
    a1.set_ylabel("phase error (ps)\nfb late > 0")
    a1.set_title("Lock transient at tt, all blocks as transistors (schematic, loop bench, run whole)", fontsize=9)
    a1.grid(alpha=0.3)
    a1.text(loop.HI_LEN + 2, a1.get_ylim()[1] * 0.8, "final gear", fontsize=8)
    a1.text(loop.MAX_TRACK_CYCLES + 2, a1.get_ylim()[1] * 0.8, "20 ps step", fontsize=8)
    # the fine code at each reference edge, read from the logic's bridged bit f0..f6 is not saved whole;
    # the bench keeps c_f0 only, so the lower panel shows the phase error's running mean instead
    k = 16
    run = np.convolve(e * 1e12, np.ones(k) / k, mode="valid")
    a2.plot(cyc[k - 1:], run, lw=1.0)
    a2.set_ylabel(f"mean over {k} cycles (ps)")
    a2.set_xlabel("reference cycles after the jump to tracking")
    a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
