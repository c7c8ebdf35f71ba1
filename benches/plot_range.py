"""Generates docs/dco-tuning.png: the DCO's tuning curves (every band's two ends) at tt, ss and ff.

Reads the figures that benches/range.py printed at each corner (its figures.txt; by default
build/runs/dco/range_CORNER/figures.txt, the folders of by-hand runs), so the plot shows schematic
figures from those runs. Usage: python3 benches/plot_range.py [tt=FILE] [ss=FILE] [ff=FILE] [out=PNG]
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"ss": "tab:blue", "tt": "tab:green", "ff": "tab:red"}
LABEL = {"ss": "ss 0.665 V -40 C kc 1.2", "tt": "tt 0.70 V 25 C kc 1.0", "ff": "ff 0.735 V 125 C kc 0.8"}


def read(path):
    figs = {}
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    if "band0_lo_ghz" not in figs:
        raise SystemExit(f"{path}: no band figures")
    return figs


def main(argv):
    paths = {c: ROOT / f"build/runs/dco/range_{c}/figures.txt" for c in CORNERS}
    out = ROOT / "docs/dco-tuning.png"
    for arg in argv:
        key, _, value = arg.partition("=")
        if key == "out":
            out = Path(value)
        elif key in CORNERS:
            paths[key] = Path(value)
        else:
            raise SystemExit(f"unknown argument {arg}")
    fig, ax = plt.subplots(figsize=(7.5, 4.6), dpi=110)
    for corner, colour in CORNERS.items():
        f = read(paths[corner])
        bands = sorted(int(m.group(1)) for k in f if (m := re.match(r"band(\d+)_lo_ghz$", k)))
        lo = [f[f"band{b}_lo_ghz"] for b in bands]
        hi = [f[f"band{b}_hi_ghz"] for b in bands]
        ax.vlines(bands, lo, hi, colors=colour, linewidth=2.2)
        ax.plot(bands, lo, color=colour, linewidth=0.6,
                label=f"{LABEL[corner]}: {lo[0]:.2f} to {hi[-1]:.2f} GHz, overlap >= {f['overlap_pct']:.0f}%")
        ax.plot(bands, hi, color=colour, linewidth=0.6)
    for y in (3.0, 4.5):
        ax.axhline(y, color="k", linestyle="--", linewidth=0.8)
    ax.set_yscale("log")
    ax.set_yticks([1, 1.5, 2, 3, 4, 4.5, 6, 8, 10, 12])
    ax.get_yaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.set_xlabel("band code (fine 0 to 127 spans each bar)")
    ax.set_ylabel("frequency at loc (GHz)")
    ax.set_title("DCO tuning, sfreg + dco + obuf, schematic (range bench)", fontsize=10)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7.5, loc="upper left")
    runs = ", ".join(str(Path(paths[c]).parent.relative_to(ROOT)) if Path(paths[c]).is_relative_to(ROOT)
                     else str(paths[c]) for c in CORNERS)
    fig.text(0.01, 0.005, f"runs: {runs}", fontsize=6)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
