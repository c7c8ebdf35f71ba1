"""Generates docs/supply-jitter-vs-ripple.png: jitter against the frequency of a 10 mV sine on vdd.

Reads what a sign-off run's benches printed (`name = value` lines of each run's command.log):
- the model bench at each corner (model/CORNER/command.log): for each sine of R15's supply cases
  (10 kHz to 100 MHz, 10 mV peak), sup_sine_F_held (1: lock held) and sup_sine_F_pp_ps, the
  peak-to-peak time-interval error of fb's edges after the sine starts (noiseless model run, fitted at
  the corner); where lock was lost, the point is drawn at the top as "lock lost";
- the supply bench at each corner (supply/CORNER/command.log): sj_pp_ps, the ring's output jitter
  with 10 mV peak at 100 MHz on the transistors (schematic).
The model's figure is fb's jitter inside the loop; the supply bench's is the DCO's open-loop output.

Usage: python3 benches/plot_supply.py SPEC_DIR "RUN NAME" [OUT]
SPEC_DIR is a run's build/signoff/pll/spec; RUN NAME goes in the title. Needs matplotlib.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.rnm import parse_summary  # noqa: E402

SINES = (("10khz", 1e4), ("100khz", 1e5), ("1mhz", 1e6), ("10mhz", 1e7), ("100mhz", 1e8))
CORNERS = ("tt", "ss", "ff")


def read_printed(path):
    """{name: float} of a bench log's `name = number` lines (model/rnm.py's parse_summary; other lines
    are skipped). Raises FileNotFoundError for a missing log and ValueError for a log with no such line."""
    out = {k: float(v) for k, v in parse_summary(Path(path).read_text()).items() if isinstance(v, (int, float))}
    if not out:
        raise ValueError(f"{path}: no `name = number` line")
    return out


def sine_points(printed):
    """[(hz, pp_ps or None when lock was lost)] of the model's supply sines; ValueError when a sine's
    held flag is missing or neither 0 nor 1, or a held sine has no pp figure."""
    pts = []
    for key, hz in SINES:
        held = printed.get(f"sup_sine_{key}_held")
        if held not in (0.0, 1.0):
            raise ValueError(f"sup_sine_{key}_held is {held!r}, not 0 or 1")
        if held == 1.0:
            pp = printed.get(f"sup_sine_{key}_pp_ps")
            if pp is None:
                raise ValueError(f"sup_sine_{key}: lock held but no pp figure")
            pts.append((hz, pp))
        else:
            pts.append((hz, None))
    return pts


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec = Path(sys.argv[1])
    run = sys.argv[2]
    out = Path(sys.argv[3]) if len(sys.argv) > 3 else Path(__file__).resolve().parents[1] / "docs/supply-jitter-vs-ripple.png"
    fig, ax = plt.subplots(figsize=(6.4, 3.8))
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    top = 0.0
    data = {}
    for c in CORNERS:
        pts = sine_points(read_printed(spec / "model" / c / "command.log"))
        sj = read_printed(spec / "supply" / c / "command.log").get("sj_pp_ps")
        if sj is None:
            raise ValueError(f"supply/{c}: no sj_pp_ps")
        data[c] = (pts, sj)
        top = max([top, sj] + [p for _, p in pts if p is not None])
    ceiling = top * 1.6
    for c, (pts, sj) in data.items():
        lost = [h for h, p in pts if p is None]
        # a lost point breaks the line (nan), so no line is drawn across it
        ax.loglog([h for h, _ in pts], [p if p is not None else float("nan") for _, p in pts], "o-",
                  color=colours[c], label=f"{c}: model, fb in lock")
        if lost:
            ax.loglog(lost, [ceiling] * len(lost), "x", color=colours[c], ms=9, label=f"{c}: model, lock lost")
        ax.loglog([1e8], [sj], "s", mfc="none", color=colours[c], ms=9, label=f"{c}: supply bench (schematic)")
    ax.axhline(6.0, color="k", ls=":", lw=0.8)
    ax.text(1.2e4, 6.0 * 1.08, "supply_jitter limit 6 ps pp (100 MHz)", fontsize=7)
    ax.set_xlabel("frequency of the 10 mV peak sine on vdd (Hz)")
    ax.set_ylabel("jitter, peak-to-peak (ps)")
    ax.legend(fontsize=6, ncol=3, loc="lower left")
    ax.set_title(f"jitter against supply ripple; run: {run}", fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
