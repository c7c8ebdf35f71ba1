"""Start-up at one corner in minutes (`make start`): the model bench's short transistor runs, the
real-number model fitted to them, and a cold start from reset release at N = 16, plotted.

1. characterise (benches/model.py, without its noise runs): probe, the law runs and the fine run of
   sfreg + dco + obuf, the detector's offset, the regulator's .ac and the divider chain, through the
   corner's header and the cells' netlist (schematic; at most two ngspice runs at once). Prints the
   fitted law, the fine LSB at the 4 GHz band and the fine DAC's least 16-code step.
2. the model (model/rnm.py, the logic's reset values) from reset release at N = 16, noiseless: the
   sequencer's states, the band and fine codes, the DCO's frequency over N against fref and the phase
   error, against time. Prints lock_us (model) and the final codes. With no noise runs, the ring's
   pushing is 0 and REG_ON waits the logic's own time: this is the start-up's sequence and timing, not
   the model bench's lock_time figure (which carries the noise and the pushing).
3. the plot: build/start/CORNER/lock-from-reset-CORNER.png, or the path given.

Usage: python3 benches/start.py [--corner tt|ss|ff] [--out PNG]
Run folder: build/start/CORNER. Exits non-zero when a run, a fit or the lock fails. Needs matplotlib.
"""

import argparse
import importlib.util
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
_spec = importlib.util.spec_from_file_location("model_bench", HERE / "model.py")
model_bench = importlib.util.module_from_spec(_spec)   # benches/model.py (its name is the package's)
_spec.loader.exec_module(model_bench)

STATES = {0: "RESET", 1: "REG_ON", 2: "SEARCH", 3: "FREQ", 4: "TRACK_HI", 5: "TRACK_LO", 7: "ERROR"}
N_START = 16
T_STOP = 6e-6          # the lock_time row's limit is 4 us from release


def plot(arr, summary, params, corner, out):
    t = (arr["t_ref_s"] - summary["t_release_s"]) * 1e6
    f_target = N_START * params["fref_hz"]
    fig, ax = plt.subplots(4, 1, figsize=(7, 7.2), sharex=True)
    ax[0].step(t, arr["state"], where="post", color="k")
    ax[0].set_yticks(sorted(STATES), [STATES[k] for k in sorted(STATES)], fontsize=7)
    ax[0].set_ylabel("state")
    ax[1].step(t, arr["band"], where="post", label="band")
    ax1b = ax[1].twinx()
    ax1b.step(t, arr["fine"], where="post", color="tab:orange", label="fine")
    ax[1].set_ylabel("band")
    ax1b.set_ylabel("fine", color="tab:orange")
    ax[2].plot(t, arr["f_dco_hz"] / 1e9, lw=0.8)
    ax[2].axhline(f_target / 1e9, color="k", ls=":", lw=0.8)
    ax[2].set_ylabel("f DCO (GHz)")
    pe = np.where(np.abs(arr["phase_err_s"]) < 1 / params["fref_hz"], arr["phase_err_s"], np.nan)
    ax[3].plot(t, pe * 1e12, lw=0.6)
    ax[3].set_ylabel("phase err (ps)")
    ax[3].set_xlabel("time from reset release (us)")
    lt = summary["lock_time_s"] * 1e6
    for a in ax:
        a.axvline(lt, color="tab:green", lw=0.8)
    ax[0].set_title(f"cold start at N = {N_START}, {corner}: lock flag at {lt:.2f} us "
                    "(model fitted at the corner, noiseless)", fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=80)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=("tt", "ss", "ff"))
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    os.environ["SIGNOFF_CORNER"] = a.corner
    folder = ROOT / "build" / "start" / a.corner
    folder.mkdir(parents=True, exist_ok=True)
    say = lambda s: print(s, flush=True)  # noqa: E731
    params, info = model_bench.characterise(folder / "char", corner=a.corner, log=say, noise=False)
    for k in ("f_lo_ghz", "f_hi_ghz", "band_4g", "lsb_mhz", "fine_step_min_lsb", "law_worst_pct"):
        say(f"{k} = {info[k]:.6g}")
    rnm = model_bench._rnm()
    rnm.build()
    s, arr = rnm.run(params, {"n": N_START, "tstop_s": T_STOP, "seed": 1, "noise": 0}, folder / "cold",
                     build_first=False)
    if s.get("locked") != 1 or not np.isfinite(s.get("lock_time_s", float("nan"))):
        raise model_bench.BenchError(f"no lock in {T_STOP * 1e6:g} us at N = {N_START}")
    say(f"lock_us = {s['lock_time_s'] * 1e6:.4g}")
    say(f"final_band = {int(s['final_band'])}")
    say(f"final_fine = {int(s['final_fine'])}")
    out = a.out or folder / f"lock-from-reset-{a.corner}.png"
    plot(arr, s, params, a.corner, out)
    say(f"# plot: {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # every failure is a non-zero exit with its reason
        print(f"start failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)
